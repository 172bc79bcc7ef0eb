// Delay fits over supply
#include "scaling/fit.h"

#include <algorithm>
#include <cmath>
#include <limits>
#include <sstream>
#include <stdexcept>

#include <Eigen/Dense>
#include <unsupported/Eigen/LevenbergMarquardt>
#include <unsupported/Eigen/NumericalDiff>

namespace cevtqa::scaling {

namespace {

constexpr double kBoltzmannOverCharge = 8.617333262e-5;  // V/K
constexpr double kSameSupply = 1e-6;

// Points a part needs: its parameters and one to leave out
constexpr int kFreeParameters = 4;
constexpr int kAnchoredParameters = 3;

// log(log(1 + exp(x))), with both tails taken in closed form so neither overflows nor rounds to log(0)
double logSoftplus(double x) {
    if (x > 40.0) return std::log(x);
    if (x < -40.0) return x;
    return std::log(std::log1p(std::exp(x)));
}

// One part's least-squares problem on the log of the delay; an anchored part takes K from the part above
struct Part {
    std::vector<double> vdd, logDelay;
    double temperature = 0.0;
    bool anchored = false;
    double anchorVdd = 0.0, anchorLog = 0.0;
};

DelayModel modelOf(const Part& part, const Eigen::VectorXd& x) {
    int shape = part.anchored ? 0 : 1;
    DelayModel model;
    model.vt = x[shape];
    model.alpha = std::exp(x[shape + 1]);
    model.m = std::exp(x[shape + 2]);
    model.k = 1.0;
    if (part.anchored)
        model.k = std::exp(part.anchorLog - modelLogDelay(model, part.anchorVdd, part.temperature));
    else
        model.k = std::exp(x[0]);
    return model;
}

Eigen::VectorXd vectorOf(const Part& part, const DelayModel& model) {
    Eigen::VectorXd x(part.anchored ? kAnchoredParameters : kFreeParameters);
    int shape = part.anchored ? 0 : 1;
    if (!part.anchored) x[0] = std::log(model.k);
    x[shape] = model.vt;
    x[shape + 1] = std::log(model.alpha);
    x[shape + 2] = std::log(model.m);
    return x;
}

struct Residuals : Eigen::DenseFunctor<double> {
    const Part& part;
    Residuals(const Part& part, int parameters)
        : Eigen::DenseFunctor<double>(parameters, static_cast<int>(part.vdd.size())), part(part) {}
    int operator()(const Eigen::VectorXd& x, Eigen::VectorXd& residuals) const {
        DelayModel model = modelOf(part, x);
        for (std::size_t i = 0; i < part.vdd.size(); ++i) {
            double value = modelLogDelay(model, part.vdd[i], part.temperature) - part.logDelay[i];
            residuals[static_cast<Eigen::Index>(i)] = std::isfinite(value) ? value : 1e3;
        }
        return 0;
    }
};

double cost(const Part& part, const DelayModel& model) {
    double sum = 0.0;
    for (std::size_t i = 0; i < part.vdd.size(); ++i) {
        double value = modelLogDelay(model, part.vdd[i], part.temperature) - part.logDelay[i];
        if (!std::isfinite(value)) return std::numeric_limits<double>::infinity();
        sum += value * value;
    }
    return sum;
}

// K of a free part that best fits the shape given, by the mean log residual
DelayModel withBestK(const Part& part, DelayModel model) {
    if (part.anchored) return modelOf(part, vectorOf(part, model));
    model.k = 1.0;
    double sum = 0.0;
    for (std::size_t i = 0; i < part.vdd.size(); ++i)
        sum += part.logDelay[i] - modelLogDelay(model, part.vdd[i], part.temperature);
    model.k = std::exp(sum / static_cast<double>(part.vdd.size()));
    return model;
}

DelayModel minimise(const Part& part, const DelayModel& start) {
    Eigen::VectorXd x = vectorOf(part, start);
    Residuals residuals(part, static_cast<int>(x.size()));
    Eigen::NumericalDiff<Residuals> difference(residuals);
    Eigen::LevenbergMarquardt<Eigen::NumericalDiff<Residuals>> solver(difference);
    solver.setMaxfev(400);
    solver.minimize(x);
    return modelOf(part, x);
}

// Shapes to start from; K follows from each
const std::vector<DelayModel>& startShapes() {
    static const std::vector<DelayModel> shapes = [] {
        std::vector<DelayModel> list;
        for (double vt : {0.15, 0.3, 0.45, 0.6})
            for (double alpha : {1.3, 2.0})
                for (double m : {1.2, 1.6}) list.push_back({1.0, vt, alpha, m});
        return list;
    }();
    return shapes;
}

// Best of the starting shapes, and of the warm start when one is given
DelayModel solvePart(const Part& part, const DelayModel* warm) {
    DelayModel best;
    double bestCost = std::numeric_limits<double>::infinity();
    auto tryStart = [&](const DelayModel& shape) {
        DelayModel model = minimise(part, withBestK(part, shape));
        double value = cost(part, model);
        if (value < bestCost) {
            bestCost = value;
            best = model;
        }
    };
    if (warm) {
        tryStart(*warm);
        return best;
    }
    for (const auto& shape : startShapes()) tryStart(shape);
    if (!std::isfinite(bestCost)) throw std::runtime_error("delay fit: no start converged to a finite fit");
    return best;
}

void checkPoints(const std::vector<SupplyDelay>& points) {
    for (std::size_t i = 0; i < points.size(); ++i) {
        const auto& point = points[i];
        std::ostringstream where;
        where << "delay fit: point at " << point.vdd << " V";
        if (!std::isfinite(point.vdd) || point.vdd <= 0.0) throw std::invalid_argument(where.str() + ": supply is not positive");
        if (!std::isfinite(point.delay) || point.delay <= 0.0)
            throw std::invalid_argument(where.str() + ": delay is not a positive number");
        for (std::size_t j = 0; j < i; ++j)
            if (std::fabs(points[j].vdd - point.vdd) < kSameSupply)
                throw std::invalid_argument(where.str() + " appears twice");
    }
}

// Fit the parts top down, each below the first meeting the one above at its knee
DelayFit solveParts(const std::vector<SupplyDelay>& points, double temperature, const std::vector<double>& knees,
                    const DelayFit* warm) {
    DelayFit fit;
    fit.temperature = temperature;
    fit.knees = knees;
    double top = -std::numeric_limits<double>::infinity(), bottom = std::numeric_limits<double>::infinity();
    for (const auto& point : points) {
        top = std::max(top, point.vdd);
        bottom = std::min(bottom, point.vdd);
    }
    for (std::size_t p = 0; p <= knees.size(); ++p) {
        double high = p == 0 ? top : knees[p - 1];
        double low = p == knees.size() ? bottom : knees[p];
        Part part;
        part.temperature = temperature;
        part.anchored = p > 0;
        if (part.anchored) {
            part.anchorVdd = high;
            part.anchorLog = modelLogDelay(fit.parts.back().model, high, temperature);
        }
        for (const auto& point : points)
            if (point.vdd >= low - kSameSupply && point.vdd <= high + kSameSupply) {
                part.vdd.push_back(point.vdd);
                part.logDelay.push_back(std::log(point.delay));
            }
        int needed = part.anchored ? kAnchoredParameters : kFreeParameters;
        if (static_cast<int>(part.vdd.size()) < needed) {
            std::ostringstream message;
            message << "delay fit: the part from " << low << " V to " << high << " V has " << part.vdd.size()
                    << " points for " << needed << " parameters";
            throw std::invalid_argument(message.str());
        }
        const DelayModel* start = warm && p < warm->parts.size() ? &warm->parts[p].model : nullptr;
        fit.parts.push_back({solvePart(part, start), low, high});
    }
    return fit;
}

// Worst fit error over the points
void residualOf(DelayFit& fit, const std::vector<SupplyDelay>& points) {
    fit.residual = 0.0;
    for (const auto& point : points)
        fit.residual = std::max(fit.residual, std::fabs(fitDelay(fit, point.vdd) / point.delay - 1.0));
}

// Worst error on each point from the fit without it, warm started from the whole fit
void leaveOneOut(DelayFit& fit, const std::vector<SupplyDelay>& points) {
    fit.looError = 0.0;
    for (std::size_t j = 0; j < points.size(); ++j) {
        std::vector<SupplyDelay> rest;
        for (std::size_t i = 0; i < points.size(); ++i)
            if (i != j) rest.push_back(points[i]);
        DelayFit without = solveParts(rest, fit.temperature, fit.knees, &fit);
        double error = std::fabs(fitDelay(without, points[j].vdd) / points[j].delay - 1.0);
        if (error > fit.looError) {
            fit.looError = error;
            fit.looSupply = points[j].vdd;
        }
    }
}

// Each part must hold its parameters and one more
bool partsLargeEnough(const std::vector<SupplyDelay>& points, const std::vector<double>& knees) {
    for (std::size_t p = 0; p <= knees.size(); ++p) {
        double high = p == 0 ? std::numeric_limits<double>::infinity() : knees[p - 1];
        double low = p == knees.size() ? -std::numeric_limits<double>::infinity() : knees[p];
        int count = 0;
        for (const auto& point : points)
            if (point.vdd >= low - kSameSupply && point.vdd <= high + kSameSupply) ++count;
        if (count < (p == 0 ? kFreeParameters : kAnchoredParameters) + 1) return false;
    }
    return true;
}

DelayFit evaluated(const std::vector<SupplyDelay>& points, double temperature, const std::vector<double>& knees) {
    DelayFit fit = solveParts(points, temperature, knees, nullptr);
    residualOf(fit, points);
    leaveOneOut(fit, points);
    return fit;
}

}  // namespace

double temperatureWeight(double lower, double upper, double temperature) {
    if (!(lower < upper) || temperature < lower || temperature > upper) {
        std::ostringstream message;
        message << "delay fit: " << temperature << " C does not lie between fits at " << lower << " C and " << upper << " C";
        throw std::invalid_argument(message.str());
    }
    double inverse = 1.0 / (temperature + 273.15), first = 1.0 / (lower + 273.15), last = 1.0 / (upper + 273.15);
    return (inverse - first) / (last - first);
}

bool splitNeeded(double looError) { return looError > kLooTrigger; }

double thermalVoltage(double temperature) { return kBoltzmannOverCharge * (temperature + 273.15); }

double modelLogDelay(const DelayModel& model, double vdd, double temperature) {
    double n = model.alpha * model.m * thermalVoltage(temperature);
    return std::log(model.k) + std::log(vdd) - model.alpha * (std::log(n) + logSoftplus((vdd - model.vt) / n));
}

double modelDelay(const DelayModel& model, double vdd, double temperature) {
    return std::exp(modelLogDelay(model, vdd, temperature));
}

DelayFit fitWithKnees(const std::vector<SupplyDelay>& points, double temperature, const std::vector<double>& knees) {
    checkPoints(points);
    if (static_cast<int>(points.size()) < kFreeParameters + 1) {
        std::ostringstream message;
        message << "delay fit at " << temperature << " C: " << points.size() << " points for " << kFreeParameters
                << " parameters and one to leave out";
        throw std::invalid_argument(message.str());
    }
    std::vector<double> sorted = knees;
    std::sort(sorted.rbegin(), sorted.rend());
    if (!partsLargeEnough(points, sorted)) throw std::invalid_argument("delay fit: a part has too few points for its knees");
    return evaluated(points, temperature, sorted);
}

DelayFit fitDelays(const std::vector<SupplyDelay>& points, double temperature) {
    DelayFit best = fitWithKnees(points, temperature, {});

    // Add knees while the leave-one-out error misses, each at the supply that leaves the lowest error
    while (splitNeeded(best.looError) && static_cast<int>(best.knees.size()) < kMostKnees) {
        DelayFit chosen;
        bool any = false;
        for (const auto& point : points) {
            std::vector<double> knees = best.knees;
            bool taken = std::any_of(knees.begin(), knees.end(),
                                     [&](double knee) { return std::fabs(knee - point.vdd) < kSameSupply; });
            if (taken) continue;
            knees.push_back(point.vdd);
            std::sort(knees.rbegin(), knees.rend());
            if (!partsLargeEnough(points, knees)) continue;
            DelayFit candidate = evaluated(points, temperature, knees);
            if (!any || candidate.looError < chosen.looError) {
                chosen = candidate;
                any = true;
            }
        }
        if (!any) break;
        best = chosen;
    }
    return best;
}

const FitPart& partAt(const DelayFit& fit, double vdd) {
    if (fit.parts.empty()) throw std::logic_error("delay fit has no parts");
    for (const auto& part : fit.parts)
        if (vdd >= part.low - kSameSupply) return part;
    return fit.parts.back();
}

double fitDelay(const DelayFit& fit, double vdd) { return modelDelay(partAt(fit, vdd).model, vdd, fit.temperature); }

double interpolatedDelay(const DelayFit& lower, const DelayFit& upper, double vdd, double temperature) {
    double w = temperatureWeight(lower.temperature, upper.temperature, temperature);
    return std::exp((1.0 - w) * std::log(fitDelay(lower, vdd)) + w * std::log(fitDelay(upper, vdd)));
}

}  // namespace cevtqa::scaling
