// Error histograms of shipped tables against cevtqa's
#pragma once

#include <array>
#include <cstddef>
#include <string>
#include <vector>

namespace cevtqa::compare {

// A ratio is taken only when both values reach this; other entries count as a difference
inline constexpr double kLeastForRatio = 10e-12;

// 5% bins from -50% to +50%, lower edge inclusive, with an overflow bin on each side
inline constexpr double kBinWidth = 0.05;
inline constexpr double kBinSpan = 0.5;
inline constexpr std::size_t kBins = 22;

// Bin of an error (shipped over cevtqa, less one): 0 below -50%, 21 at +50% and above
std::size_t binOf(double error);

// Lower edge of bin k in percent, for labels; the lower overflow bin has none
std::string binLabel(std::size_t bin);

// One table entry at a slew and load, both values in seconds
struct Entry {
    double slew = 0.0;
    double load = 0.0;
    double shipped = 0.0;
    double own = 0.0;
    bool outside = false;  // a value was extrapolated past a table's index

    bool ratio() const { return shipped >= kLeastForRatio && own >= kLeastForRatio; }
    double error() const { return shipped / own - 1.0; }
    double difference() const { return shipped - own; }
};

struct Figures {
    std::size_t entries = 0;    // taken as a ratio
    std::size_t entriesPs = 0;  // counted as a difference
    std::size_t outside = 0;
    double median = 0.0, p5 = 0.0, p95 = 0.0;  // errors as fractions; valid when entries > 0
    Entry worst;                               // largest |error|
    Entry worstPs;                             // largest |difference|
    std::array<std::size_t, kBins> bins{};
};

// Figures of a set of entries; throws std::invalid_argument on an entry that is not finite
Figures figuresOf(const std::vector<Entry>& entries);

}  // namespace cevtqa::compare
