// Delay fits of a sweep and their held-out gate
#pragma once

#include <cstdint>
#include <string>
#include <vector>

#include "scaling/fit.h"
#include "scaling/gate.h"
#include "scaling/points.h"

namespace cevtqa::scaling {

// Fitted supplies lie on this grid; the sweep's points between them are held out
inline constexpr double kFitStep = 0.05;

struct FitOptions {
    std::vector<double> fitTemperatures{-40, -15, 0, 25, 55, 85, 125};
    int workers = 1;
};

// One arc, edge, models section and temperature
struct FitRow {
    std::string cell, related, kind, edge, models;
    std::uint32_t side = 0;
    double temperature = 0.0;
    bool interpolated = false;  // a held-out temperature, whose parameters come from its neighbours
    double lowerTemperature = 0.0, upperTemperature = 0.0;
    bool ok = false;
    std::string message;  // why there is no fit
    DelayFit fit;         // of a fitted temperature
    int fittedPoints = 0;
    double low = 0.0, high = 0.0;  // supplies fitted, or those held out at an interpolated temperature
    bool hasHeldOut = false;
    GateResult gate;  // on the row's own held-out points
};

// Arc label of a row as the reports write it
std::string arcLabel(const FitRow& row);

// A held-out point of the sweep against the fits
struct HeldOutRow {
    std::string cell, related, kind, edge, models;
    double temperature = 0.0, vdd = 0.0;
    double measured = 0.0, predicted = 0.0;
    double share = 0.0;
    std::string basis;  // the fit or the two fits it came from
};

struct FitResult {
    FitOptions options;
    std::vector<FitRow> rows;
    std::vector<HeldOutRow> heldOut;
    GateResult gate;  // over every held-out point
    bool pass = false;  // every row fitted and every held-out point within its bound
};

// Fit every arc, edge and models section of the points at the fitted temperatures, then judge the 25 mV
// midpoints between fitted supplies and every point of the other temperatures between two fitted ones
FitResult fitSweep(const std::vector<EdgePoint>& points, const FitOptions& options);

// Fits at a temperature: the fitted row itself, or the two rows around it
struct FitsAt {
    const FitRow* lower = nullptr;
    const FitRow* upper = nullptr;  // null when the temperature is a fitted one
};
double predictedDelay(const FitsAt& fits, double vdd, double temperature);

// delay_fits.csv: one row per arc, edge, models section and temperature that was fitted and passed its
// held-out points, with up to three parts;
// the reader throws naming the file and line of a garbled row
void writeFits(const std::string& path, const std::vector<FitRow>& rows, const std::string& madeBy);
std::vector<FitRow> readFits(const std::string& path);

// heldout.csv: every held-out point with its bound share
void writeHeldOut(const std::string& path, const std::vector<HeldOutRow>& rows, const std::string& madeBy);

}  // namespace cevtqa::scaling
