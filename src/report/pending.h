// Pending list of unmet figures
#pragma once

#include <string>
#include <vector>

namespace cevtqa::report {

struct PendingRow {
    std::string key;
    std::string reason;
    int line = 0;
};

// Reads signoff/pending: one "KEY reason" row a line. Throws std::runtime_error on a missing file,
// a row without a reason, a key of no known form or a key given twice.
std::vector<PendingRow> readPending(const std::string& path);

// Rows that name an accuracy gate (sign-off's arcs or reference, or the project's own
// held-out and timed-path gates), which must never stand on the list. A row of one arcs item
// without wildcards whose reason starts with "tool:" is no gate row.
std::vector<PendingRow> gateRows(const std::vector<PendingRow>& rows);

}  // namespace cevtqa::report
