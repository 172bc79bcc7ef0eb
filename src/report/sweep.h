// Supply and temperature report
#pragma once

#include <string>

#include "scaling/sweep.h"

namespace cevtqa::report {

// supply_temperature.md and its short CSV summary
std::string sweepMarkdown(const scaling::SweepResult& result);
std::string sweepSummaryCsv(const scaling::SweepResult& result);
// Section of the fresh check of the committed fits
std::string freshCheckMarkdown(const scaling::FreshCheck& check, const std::string& commandLine);

void writeSweepReport(const scaling::SweepResult& result, const std::string& markdownPath, const std::string& csvPath);

}  // namespace cevtqa::report
