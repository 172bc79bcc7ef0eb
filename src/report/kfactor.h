// k-factor report section
#pragma once

#include <string>

#include "scaling/kfactor.h"

namespace cevtqa::report {

// Markdown section: k per arc and edge, the predictions at 0.9 V and 0.5 V, the factors written and the path in
// OpenSTA against ngspice
std::string kFactorSection(const scaling::KFactorResult& result);

}  // namespace cevtqa::report
