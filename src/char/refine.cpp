// Grid refinement
#include "char/refine.h"

#include <algorithm>
#include <cmath>
#include <map>
#include <set>
#include <stdexcept>

namespace cevtqa::characterise {

namespace {

// Miss in refinement bounds
double missSize(double interpolated, double simulated) {
    return std::fabs(interpolated - simulated) / std::max(kRefineFraction * std::fabs(simulated), kRefineSeconds);
}

void checkShared(const std::vector<liberty::Table>& tables) {
    if (tables.empty()) throw std::invalid_argument("refinement needs at least one table");
    const auto& first = tables.front();
    if (first.index1.size() < 2 || first.index2.size() < 2)
        throw std::invalid_argument("refinement needs two points per index");
    for (const auto& table : tables) {
        if (table.index1 != first.index1 || table.index2 != first.index2)
            throw std::invalid_argument("refined tables must share their indices");
        if (table.values.size() != table.index1.size() * table.index2.size())
            throw std::invalid_argument("table value count does not match its indices");
    }
}

// Worst miss of an interval
struct Cut {
    double size = 0.0;
    double at = 0.0;

    void take(double miss, double point) {
        if (miss > size) {
            size = miss;
            at = point;
        }
    }
};

}  // namespace

bool missesMidpoint(double interpolated, double simulated) {
    double bound = std::max(kRefineFraction * std::fabs(simulated), kRefineSeconds);
    return std::fabs(interpolated - simulated) > bound;
}

std::vector<double> splitPoints(double low, double high, std::size_t count) {
    std::vector<double> points;
    bool geometric = low > 0.0 && high > kGeometricSpan * low;
    for (std::size_t k = 1; k <= count; ++k) {
        double share = static_cast<double>(k) / static_cast<double>(count + 1);
        points.push_back(geometric ? low * std::pow(high / low, share) : low + share * (high - low));
    }
    return points;
}

std::vector<double> checkPoints(double low, double high) {
    std::vector<double> points{0.5 * (low + high)};
    if (low > 0.0 && high > kGeometricSpan * low) points.push_back(std::sqrt(low * high));
    return points;
}

std::vector<double> checkPoints(const std::vector<double>& index) {
    std::vector<double> points;
    for (std::size_t i = 0; i + 1 < index.size(); ++i)
        for (double point : checkPoints(index[i], index[i + 1])) points.push_back(point);
    std::sort(points.begin(), points.end());
    return points;
}

double residualBound(double simulated) {
    return std::max(kArcFraction * std::fabs(simulated), kArcSeconds) - kSimulatorSpread * std::fabs(simulated);
}

std::vector<double> merged(const std::vector<double>& index, const std::vector<double>& add) {
    std::vector<double> all(index);
    for (double point : add) {
        // Skip a point that the written index could not tell from one it holds
        bool near = std::any_of(all.begin(), all.end(), [&](double held) {
            return std::fabs(point - held) <= kSameIndexShare * std::max(std::fabs(point), std::fabs(held));
        });
        if (!near) all.push_back(point);
    }
    std::sort(all.begin(), all.end());
    return all;
}

std::vector<Residual> residuals(const std::vector<liberty::Table>& tables, const std::vector<std::string>& names,
                                const std::vector<OffGridPoint>& points) {
    checkShared(tables);
    if (names.size() != tables.size()) throw std::invalid_argument("residuals need one name per table");
    std::vector<Residual> worst(tables.size());
    for (std::size_t t = 0; t < tables.size(); ++t) worst[t].table = names[t];
    for (const auto& point : points) {
        if (point.values.size() != tables.size()) throw std::invalid_argument("off-grid point lacks a table value");
        for (std::size_t t = 0; t < tables.size(); ++t) {
            double interpolated = liberty::interpolate(tables[t], point.x1, point.x2).value;
            double simulated = point.values[t];
            double error = std::fabs(interpolated - simulated) / std::fabs(simulated);
            bool exceeds = std::fabs(interpolated - simulated) > residualBound(simulated);
            Residual& residual = worst[t];
            residual.points++;
            // Prefer points past the bound
            if ((exceeds && !residual.exceeds) || (exceeds == residual.exceeds && error > residual.error)) {
                int count = residual.points;
                residual = {names[t], point.x1, point.x2, interpolated, simulated, error, exceeds, count};
            }
        }
    }
    return worst;
}

std::vector<Miss> centreMisses(const std::vector<liberty::Table>& tables, const std::vector<std::string>& names,
                               const Simulated& simulated) {
    checkShared(tables);
    if (names.size() != tables.size()) throw std::invalid_argument("refinement needs one name per table");
    const auto& index1 = tables.front().index1;
    const auto& index2 = tables.front().index2;

    std::vector<Miss> misses;
    for (std::size_t t = 0; t < tables.size(); ++t)
        for (std::size_t i = 0; i + 1 < index1.size(); ++i)
            for (std::size_t j = 0; j + 1 < index2.size(); ++j)
                for (double x1 : checkPoints(index1[i], index1[i + 1]))
                    for (double x2 : checkPoints(index2[j], index2[j + 1])) {
                        double interpolated = liberty::interpolate(tables[t], x1, x2).value;
                        double value = simulated(t, x1, x2);
                        if (missesMidpoint(interpolated, value))
                            misses.push_back({names[t], i, j, x1, x2, interpolated, value});
                    }
    return misses;
}

std::vector<std::pair<double, double>> edgeMidpoints(const liberty::Table& grid, const std::vector<Miss>& misses) {
    std::set<std::pair<double, double>> points;
    for (const auto& miss : misses) {
        std::size_t i = miss.interval1, j = miss.interval2;
        points.insert({miss.x1, grid.index2[j]});
        points.insert({miss.x1, grid.index2[j + 1]});
        points.insert({grid.index1[i], miss.x2});
        points.insert({grid.index1[i + 1], miss.x2});
    }
    return {points.begin(), points.end()};
}

std::size_t roundRoom(std::size_t size, int round, int rounds, std::size_t limit) {
    std::size_t left = size >= limit ? 0 : limit - size;
    if (round >= rounds) return left;
    return (left + 1) / 2;
}

Refinement refine(const std::vector<liberty::Table>& tables, const std::vector<Miss>& misses,
                  const Simulated& simulated, std::size_t room1, std::size_t room2, std::size_t limit) {
    checkShared(tables);
    const auto& index1 = tables.front().index1;
    const auto& index2 = tables.front().index2;

    // Find the axis that bends
    std::map<std::size_t, Cut> worst1, worst2;
    for (const auto& miss : misses) {
        std::size_t i = miss.interval1, j = miss.interval2;
        double share1 = (miss.x1 - index1[i]) / (index1[i + 1] - index1[i]);
        double share2 = (miss.x2 - index2[j]) / (index2[j + 1] - index2[j]);
        double along1 = 0.0, along2 = 0.0;
        bool bends1 = false, bends2 = false;
        for (std::size_t t = 0; t < tables.size(); ++t) {
            const auto& table = tables[t];
            for (std::size_t r : {j, j + 1}) {
                double linear = table.at(i, r) + share1 * (table.at(i + 1, r) - table.at(i, r));
                double value = simulated(t, miss.x1, index2[r]);
                bends1 = bends1 || missesMidpoint(linear, value);
                along1 = std::max(along1, missSize(linear, value));
            }
            for (std::size_t r : {i, i + 1}) {
                double linear = table.at(r, j) + share2 * (table.at(r, j + 1) - table.at(r, j));
                double value = simulated(t, index1[r], miss.x2);
                bends2 = bends2 || missesMidpoint(linear, value);
                along2 = std::max(along2, missSize(linear, value));
            }
        }
        double size = missSize(miss.interpolated, miss.simulated);
        if (bends1 || !bends2) worst1[i].take(std::max(size, along1), miss.x1);
        if (bends2 || !bends1) worst2[j].take(std::max(size, along2), miss.x2);
    }

    // Cut the worst intervals first
    auto choose = [limit](const std::map<std::size_t, Cut>& worst, const std::vector<double>& index, std::size_t room,
                          std::vector<double>& add, std::set<std::size_t>& chosen) {
        std::vector<std::pair<double, std::size_t>> order;
        for (const auto& [interval, cut] : worst) order.push_back({-cut.size, interval});
        std::sort(order.begin(), order.end());
        for (const auto& [negative, interval] : order) {
            std::size_t left = std::min(room - std::min(room, add.size()),
                                        limit - std::min(limit, index.size() + add.size()));
            if (left == 0) break;
            std::size_t pieces = static_cast<std::size_t>(std::ceil(std::sqrt(std::max(-negative, 1.0))));
            std::size_t count = std::min(std::max<std::size_t>(pieces, 2) - 1, left);
            if (count == 1) {
                add.push_back(worst.at(interval).at);
            } else {
                auto points = splitPoints(index[interval], index[interval + 1], count);
                add.insert(add.end(), points.begin(), points.end());
            }
            chosen.insert(interval);
        }
        std::sort(add.begin(), add.end());
    };
    Refinement refinement;
    std::set<std::size_t> chosen1, chosen2;
    choose(worst1, index1, room1, refinement.add1, chosen1);
    choose(worst2, index2, room2, refinement.add2, chosen2);

    // List unresolved misses
    for (const auto& miss : misses)
        if (!chosen1.count(miss.interval1) && !chosen2.count(miss.interval2)) refinement.unresolved.push_back(miss);
    return refinement;
}

}  // namespace cevtqa::characterise
