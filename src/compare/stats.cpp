// Order statistics of error samples
#include "compare/stats.h"

#include <algorithm>
#include <cmath>
#include <stdexcept>

namespace cevtqa::compare {

double percentile(std::vector<double> values, double share) {
    if (values.empty()) throw std::invalid_argument("percentile of no values");
    if (!(share >= 0.0 && share <= 1.0)) throw std::invalid_argument("percentile share outside 0 to 1");
    for (double v : values)
        if (!std::isfinite(v)) throw std::invalid_argument("percentile of a value that is not finite");
    std::sort(values.begin(), values.end());

    // Interpolate between the two neighbouring order statistics
    const double position = share * static_cast<double>(values.size() - 1);
    const auto low = static_cast<std::size_t>(std::floor(position));
    const std::size_t high = std::min(low + 1, values.size() - 1);
    const double t = position - static_cast<double>(low);
    return values[low] + t * (values[high] - values[low]);
}

}  // namespace cevtqa::compare
