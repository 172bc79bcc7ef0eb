// Leakage fits over temperature
#include "scaling/leakage.h"

#include <Eigen/Dense>

#include <algorithm>
#include <cmath>
#include <sstream>
#include <stdexcept>

namespace cevtqa::scaling {

namespace {

constexpr double kTemperatureTolerance = 1e-9;

std::string figure(double value, int digits = 4) {
    std::ostringstream out;
    out.precision(digits);
    out << value;
    return out.str();
}

void checkSample(const LeakageSample& sample, const std::string& list) {
    if (!std::isfinite(sample.temperature))
        throw std::invalid_argument(list + " point has temperature " + figure(sample.temperature));
    std::string where = list + " point at " + figure(sample.temperature, 6) + " C";
    if (std::isnan(sample.watts)) throw std::invalid_argument(where + " has no leakage (NaN)");
    if (!std::isfinite(sample.watts)) throw std::invalid_argument(where + " has infinite leakage");
    if (sample.watts < 0.0) throw std::invalid_argument(where + " has negative leakage " + figure(sample.watts) + " W");
}

void checkDistinct(const std::vector<LeakageSample>& samples, const std::string& list) {
    std::vector<double> temperatures;
    for (const auto& sample : samples) temperatures.push_back(sample.temperature);
    std::sort(temperatures.begin(), temperatures.end());
    for (std::size_t k = 1; k < temperatures.size(); ++k)
        if (temperatures[k] - temperatures[k - 1] <= kTemperatureTolerance)
            throw std::invalid_argument(list + " points repeat " + figure(temperatures[k], 6) + " C");
}

// Knot below a temperature and the share of the way to the next knot
std::pair<int, double> segmentOf(const PwlFit& fit, double temperature) {
    double width = (fit.high - fit.low) / fit.segments;
    double position = (temperature - fit.low) / width;
    int segment = std::clamp(static_cast<int>(std::floor(position)), 0, fit.segments - 1);
    return {segment, position - segment};
}

double share(const PwlFit& fit, const LeakageSample& sample) {
    return std::fabs(evaluate(fit, sample.temperature) - sample.watts) / leakageBound(sample.watts);
}

// Larger share first, then the lower temperature, so the pick does not depend on the order of the list
bool worse(double share, double temperature, double thanShare, double thanTemperature) {
    if (share != thanShare) return share > thanShare;
    return temperature < thanTemperature;
}

}  // namespace

double leakageBound(double watts) { return std::max(kLeakageShare * std::fabs(watts), kLeakageFloor); }

PwlFit fitPwl(const std::vector<LeakageSample>& fitted, int segments) {
    if (segments < 1) throw std::invalid_argument("a leakage fit needs at least one segment, got " + std::to_string(segments));
    for (const auto& sample : fitted) {
        checkSample(sample, "fitted");
        if (sample.temperature < kLeakageLow - kTemperatureTolerance || sample.temperature > kLeakageHigh + kTemperatureTolerance)
            throw std::invalid_argument("fitted point at " + figure(sample.temperature, 6) + " C lies outside " +
                                        figure(kLeakageLow) + " to " + figure(kLeakageHigh) + " C");
    }
    checkDistinct(fitted, "fitted");
    if (fitted.size() < static_cast<std::size_t>(segments) + 1)
        throw std::invalid_argument(std::to_string(segments) + " segments need " + std::to_string(segments + 1) +
                                    " fitted points, got " + std::to_string(fitted.size()));

    PwlFit fit;
    fit.segments = segments;

    // Fill the hat basis, each row divided by its point's bound
    const auto rows = static_cast<Eigen::Index>(fitted.size());
    Eigen::MatrixXd basis = Eigen::MatrixXd::Zero(rows, segments + 1);
    Eigen::VectorXd values(rows);
    for (Eigen::Index row = 0; row < rows; ++row) {
        const auto& sample = fitted[static_cast<std::size_t>(row)];
        double bound = leakageBound(sample.watts);
        auto [segment, along] = segmentOf(fit, sample.temperature);
        basis(row, segment) = (1.0 - along) / bound;
        basis(row, segment + 1) = along / bound;
        values(row) = sample.watts / bound;
    }

    // Solve for the knot values
    Eigen::ColPivHouseholderQR<Eigen::MatrixXd> qr(basis);
    if (qr.rank() < segments + 1)
        throw std::invalid_argument("the fitted points do not determine all " + std::to_string(segments + 1) +
                                    " knots of " + std::to_string(segments) + " segments");
    Eigen::VectorXd knots = qr.solve(values);
    fit.knots.assign(knots.data(), knots.data() + knots.size());

    // Find the worst fitted point
    bool first = true;
    for (const auto& sample : fitted) {
        double off = share(fit, sample);
        if (first || worse(off, sample.temperature, fit.worstShare, fit.worstTemperature)) {
            fit.worstShare = off;
            fit.worstTemperature = sample.temperature;
            first = false;
        }
    }
    fit.ok = fit.worstShare <= kFittedShare;
    if (!fit.ok)
        fit.message = std::to_string(segments) + " segments miss half the bound at " + figure(fit.worstTemperature, 6) +
                      " C (" + figure(fit.worstShare, 3) + " of the bound)";
    return fit;
}

PwlFit chooseSegments(const std::vector<LeakageSample>& fitted, int most) {
    if (most < 1) throw std::invalid_argument("the most segments must be at least 1, got " + std::to_string(most));
    if (fitted.size() < static_cast<std::size_t>(most) + 1)
        throw std::invalid_argument("choosing up to " + std::to_string(most) + " segments needs " +
                                    std::to_string(most + 1) + " fitted points, got " + std::to_string(fitted.size()));

    // Try every count and keep the smallest that meets, else the closest miss
    PwlFit best;
    for (int segments = 1; segments <= most; ++segments) {
        PwlFit fit = fitPwl(fitted, segments);
        if (fit.ok) return fit;
        if (segments == 1 || fit.worstShare < best.worstShare) best = fit;
    }
    best.message = "no count from 1 to " + std::to_string(most) + " holds every fitted point within half its bound; " +
                   "the closest, " + std::to_string(best.segments) + " segments, is " + figure(best.worstShare, 3) +
                   " of the bound off at " + figure(best.worstTemperature, 6) + " C";
    return best;
}

double evaluate(const PwlFit& fit, double temperature) {
    if (fit.segments < 1 || fit.knots.size() != static_cast<std::size_t>(fit.segments) + 1)
        throw std::invalid_argument("leakage fit holds " + std::to_string(fit.knots.size()) + " knots for " +
                                    std::to_string(fit.segments) + " segments");
    if (!(temperature >= fit.low - kTemperatureTolerance && temperature <= fit.high + kTemperatureTolerance))
        throw std::out_of_range("leakage fit covers " + figure(fit.low) + " to " + figure(fit.high) + " C, not " +
                                figure(temperature, 6) + " C");
    auto [segment, along] = segmentOf(fit, temperature);
    return fit.knots[segment] + along * (fit.knots[segment + 1] - fit.knots[segment]);
}

LeakageGate leakageGate(const PwlFit& fit, const std::vector<LeakageSample>& heldOut) {
    if (heldOut.empty()) throw std::invalid_argument("the leakage gate got no held-out points");
    for (const auto& sample : heldOut) checkSample(sample, "held-out");
    checkDistinct(heldOut, "held-out");

    // Keep the point furthest off in units of its bound
    LeakageGate gate;
    bool first = true;
    for (const auto& sample : heldOut) {
        double off = share(fit, sample);
        if (first || worse(off, sample.temperature, gate.worstShare, gate.worst.temperature)) {
            gate.worstShare = off;
            gate.worst = sample;
            first = false;
        }
    }
    gate.fittedValue = evaluate(fit, gate.worst.temperature);
    gate.worstError = gate.fittedValue / gate.worst.watts - 1.0;
    gate.pass = gate.worstShare <= 1.0;
    return gate;
}

}  // namespace cevtqa::scaling
