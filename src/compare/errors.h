// Error of each shipped table against cevtqa's at one corner
#pragma once

#include <string>
#include <vector>

#include "compare/histogram.h"
#include "compare/library.h"
#include "compare/reference.h"

namespace cevtqa::compare {

// Arc as the report names it: cell, related pin, when, timing type, with its output
struct ArcKey {
    std::string cell;
    std::string output;
    std::string related;
    std::string when;
    std::string timingType;
};

struct TableErrors {
    ArcKey arc;
    std::string table;  // cell_rise, rise_transition, cell_fall, fall_transition
    std::vector<Entry> entries;
};

struct CornerErrors {
    std::string corner;
    // Ordinary outputs from sign-off's pairs; three-state outputs from the table error
    std::vector<TableErrors> tables;
    // Three-state outputs only: the kit read where OpenSTA looks up an external capacitor C
    std::vector<TableErrors> staView;
    // Three-state outputs only: sign-off's own pairs, index against index
    std::vector<Entry> signoffThreeState;
    // Three-state disable transitions, which are not compared
    std::vector<ArcKey> disableTransitions;
};

// Pairs sign-off's rows with the written library's groups. Fails, naming the file and line, on a row
// whose cell, group, table or entry the written library lacks, whose own value differs from the
// written table or whose entry was paired before, and on an entry of an ordinary output's delay or
// transition table that has no row.
CornerErrors cornerErrors(const Library& written, const Library& shipped, const std::vector<ReferenceRow>& rows,
                          const std::string& rowsFile);

// Table error and view from STA of one shipped entry of a three-state output's table. C is the
// shipped index_2 value, which the kit's values hold as the external capacitor.
struct ThreeStateEntry {
    Entry table;  // shipped at C against cevtqa at C plus cevtqa's own capacitance of the edge
    Entry sta;    // shipped at C plus the shipped own capacitance against the same cevtqa value
};
ThreeStateEntry threeStateEntry(const liberty::Table& shipped, double shippedOwn, const liberty::Table& written,
                                double writtenOwn, double slew, double capacitor, double shippedValue);

}  // namespace cevtqa::compare
