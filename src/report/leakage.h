// Leakage report section
#pragma once

#include <string>

#include "scaling/leakage_sweep.h"

namespace cevtqa::report {

// Markdown section: segment counts and worst held-out error per cell, models section and supply, and the
// states that missed
std::string leakageSection(const scaling::LeakageSweepResult& result);

}  // namespace cevtqa::report
