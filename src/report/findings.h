// Findings report of every shipped corner
#pragma once

#include <string>
#include <vector>

#include "compare/corners.h"
#include "compare/findings.h"

namespace cevtqa::report {

// The run that made a corner's written library: its path and the command of its first line
struct CornerRun {
    std::string corner;
    std::string library;
    std::string command;
};

// Command of a written library's first comment line; throws when the line names none
std::string libraryCommand(const std::string& path);

// Markdown of reports/findings.md; the first line names the generator and the command line
std::string findingsMarkdown(const std::string& commandLine, const std::vector<CornerRun>& runs,
                             const std::vector<compare::Finding>& findings, const compare::CornerComparison& corners);

// Corner order findings as rows of the findings list: one for each corner of the pair
std::vector<compare::Finding> orderFindings(const compare::CornerComparison& corners);

}  // namespace cevtqa::report
