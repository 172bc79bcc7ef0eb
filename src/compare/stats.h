// Order statistics of error samples
#pragma once

#include <vector>

namespace cevtqa::compare {

// Percentile by linear interpolation between order statistics at position share * (n - 1), so
// share 0.5 of an even count is the mean of the two middle values. Throws std::invalid_argument on
// an empty sample, a share outside 0 to 1 or a value that is not finite.
double percentile(std::vector<double> values, double share);

inline double median(const std::vector<double>& values) { return percentile(values, 0.5); }

}  // namespace cevtqa::compare
