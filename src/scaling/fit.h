// Delay fits over supply
#pragma once

#include <string>
#include <vector>

namespace cevtqa::scaling {

// Thermal voltage kT/q at a temperature in C
double thermalVoltage(double temperature);

// Parameters of d(V) = K V / I(V), I(V) = (n ln(1 + exp((V - Vt) / n)))^alpha, n = alpha m vT
struct DelayModel {
    double k = 0.0;  // seconds times amperes per volt, in the model's own units
    double vt = 0.0;
    double alpha = 0.0;
    double m = 0.0;
};

// Delay of the model at a supply and temperature; log of it for the fit
double modelDelay(const DelayModel& model, double vdd, double temperature);
double modelLogDelay(const DelayModel& model, double vdd, double temperature);

struct SupplyDelay {
    double vdd = 0.0;
    double delay = 0.0;  // seconds
};

// One part of a fit covers the supplies from its lower knee (or the lowest point) to its upper knee (or the top)
struct FitPart {
    DelayModel model;
    double low = 0.0;
    double high = 0.0;
};

struct DelayFit {
    double temperature = 0.0;
    std::vector<FitPart> parts;  // top down; part k below part k - 1 meets it at its upper knee
    std::vector<double> knees;   // top down
    double looError = 0.0;       // worst |leave-one-out prediction / measured - 1| over the fitted points
    double looSupply = 0.0;      // where it occurs
    double residual = 0.0;       // worst |fit / measured - 1| over the fitted points
};

// Split when the leave-one-out error passes this share, at most this many knees
inline constexpr double kLooTrigger = 0.04;
inline constexpr int kMostKnees = 2;
bool splitNeeded(double looError);

// Fit one arc, edge, models section and temperature; throws std::invalid_argument on fewer points than
// parameters, a repeated supply, or a delay that is not a positive finite number
DelayFit fitDelays(const std::vector<SupplyDelay>& points, double temperature);

// Fit with the knees given, top down, as the knee search does
DelayFit fitWithKnees(const std::vector<SupplyDelay>& points, double temperature, const std::vector<double>& knees);

// Part that covers a supply: the part whose range holds it, the top part above the range and the lowest below it
const FitPart& partAt(const DelayFit& fit, double vdd);

// Delay of a fit at a supply of its own temperature
double fitDelay(const DelayFit& fit, double vdd);

// Delay at a temperature between two fits: the log of each fit's delay at the supply, interpolated linearly in
// 1/T, because below threshold the log of the delay goes as 1/T
double temperatureWeight(double lower, double upper, double temperature);
double interpolatedDelay(const DelayFit& lower, const DelayFit& upper, double vdd, double temperature);

}  // namespace cevtqa::scaling
