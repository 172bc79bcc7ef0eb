// Comparison report: histograms, per-arc table, three-state figures, pin capacitance
#include "report/comparison.h"

#include <algorithm>
#include <array>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <iomanip>
#include <map>
#include <sstream>
#include <stdexcept>

#include "compare/stats.h"

namespace cevtqa::report {

namespace fs = std::filesystem;

namespace {

const std::vector<std::string> kTables = {"cell_rise", "cell_fall", "rise_transition", "fall_transition"};

std::string percent(double share) {
    std::ostringstream out;
    out << std::showpos << std::fixed << std::setprecision(2) << share * 100.0 << "%";
    return out.str();
}

std::string number(double value, int digits = 4) {
    std::ostringstream out;
    out << std::setprecision(digits) << value;
    return out.str();
}

std::string arcText(const compare::ArcKey& arc) { return arc.related + " to " + arc.output; }

bool sameArc(const compare::ArcKey& a, const compare::ArcKey& b) {
    return a.cell == b.cell && a.output == b.output && a.related == b.related && a.when == b.when &&
           a.timingType == b.timingType;
}

// Worst ratio entry as a table cell
std::string worstText(const compare::Entry& entry, const std::string& table) {
    std::ostringstream out;
    out << percent(entry.error()) << " " << table << " at " << number(entry.slew * 1e12) << " ps, "
        << number(entry.load * 1e15) << " fF (kit " << number(entry.shipped * 1e12) << " ps, cevtqa "
        << number(entry.own * 1e12) << " ps" << (entry.outside ? ", extrapolated" : "") << ")";
    return out.str();
}

std::string worstPsText(const compare::Entry& entry, const std::string& table) {
    std::ostringstream out;
    out << (entry.difference() > 0.0 ? "+" : "") << number(entry.difference() * 1e12) << " ps " << table << " at "
        << number(entry.slew * 1e12) << " ps, " << number(entry.load * 1e15) << " fF"
        << (entry.outside ? " (extrapolated)" : "");
    return out.str();
}

std::vector<compare::Entry> allEntries(const std::vector<compare::TableErrors>& tables) {
    std::vector<compare::Entry> entries;
    for (const auto& table : tables) entries.insert(entries.end(), table.entries.begin(), table.entries.end());
    return entries;
}

// Median of |error| over the ratio entries
double medianSize(const std::vector<compare::Entry>& entries) {
    std::vector<double> sizes;
    for (const auto& entry : entries)
        if (entry.ratio()) sizes.push_back(std::fabs(entry.error()));
    return compare::median(sizes);
}

// Figures row of a set of entries: entries, in ps, extrapolated, median, median |error|, 5th, 95th
std::string figuresRow(const std::string& name, const std::vector<compare::Entry>& entries) {
    const auto figures = compare::figuresOf(entries);
    std::ostringstream row;
    row << "| " << name << " | " << figures.entries << " | " << figures.entriesPs << " | " << figures.outside << " | ";
    if (figures.entries == 0) return row.str() + "none | | | |\n";
    row << percent(figures.median) << " | " << percent(medianSize(entries)).substr(1) << " | "
        << percent(figures.p5) << " | " << percent(figures.p95) << " |\n";
    return row.str();
}

}  // namespace

std::vector<ArcFigures> arcFigures(const std::vector<compare::TableErrors>& tables) {
    std::vector<ArcFigures> arcs;
    for (const auto& table : tables) {
        auto found = std::find_if(arcs.begin(), arcs.end(), [&](const ArcFigures& a) { return sameArc(a.arc, table.arc); });
        if (found == arcs.end()) {
            std::vector<compare::Entry> pooled;
            for (const auto& other : tables)
                if (sameArc(other.arc, table.arc)) pooled.insert(pooled.end(), other.entries.begin(), other.entries.end());
            ArcFigures arc{table.arc, compare::figuresOf(pooled), "", ""};

            // Name the table of the worst entries
            double worst = -1.0, worstPs = -1.0;
            for (const auto& other : tables) {
                if (!sameArc(other.arc, table.arc)) continue;
                const auto figures = compare::figuresOf(other.entries);
                if (figures.entries > 0 && std::fabs(figures.worst.error()) > worst) {
                    worst = std::fabs(figures.worst.error());
                    arc.worstTable = other.table;
                }
                if (figures.entriesPs > 0 && std::fabs(figures.worstPs.difference()) > worstPs) {
                    worstPs = std::fabs(figures.worstPs.difference());
                    arc.worstPsTable = other.table;
                }
            }
            arcs.push_back(arc);
        }
    }
    return arcs;
}

double signoffMedian(const std::vector<compare::Entry>& pairs) {
    std::vector<double> errors;
    for (const auto& pair : pairs) errors.push_back(std::fabs(pair.own - pair.shipped) / std::max(std::fabs(pair.shipped), 1e-15));
    return compare::median(errors);
}

std::string histogramsCsv(const compare::CornerErrors& errors) {
    std::ostringstream csv;
    csv << "corner,cell,output,related_pin,when,timing_type,table,reading,entries,entries_ps,extrapolated,median_pct,"
           "p5_pct,p95_pct,worst_pct,worst_slew_ps,worst_load_ff,worst_ps,worst_ps_slew_ps,worst_ps_load_ff";
    for (std::size_t bin = 0; bin < compare::kBins; ++bin) csv << ",bin_" << compare::binLabel(bin);
    csv << "\n";
    auto lines = [&](const std::vector<compare::TableErrors>& tables, const std::string& reading) {
        for (const auto& table : tables) {
            const auto f = compare::figuresOf(table.entries);
            csv << errors.corner << "," << table.arc.cell << "," << table.arc.output << "," << table.arc.related << ",\""
                << table.arc.when << "\"," << table.arc.timingType << "," << table.table << "," << reading << ","
                << f.entries << "," << f.entriesPs << "," << f.outside << ",";
            if (f.entries > 0)
                csv << f.median * 100 << "," << f.p5 * 100 << "," << f.p95 * 100 << "," << f.worst.error() * 100 << ","
                    << f.worst.slew * 1e12 << "," << f.worst.load * 1e15 << ",";
            else
                csv << ",,,,,,";
            if (f.entriesPs > 0)
                csv << f.worstPs.difference() * 1e12 << "," << f.worstPs.slew * 1e12 << "," << f.worstPs.load * 1e15;
            else
                csv << ",,";
            for (auto count : f.bins) csv << "," << count;
            csv << "\n";
        }
    };
    lines(errors.tables, "table");
    lines(errors.staView, "sta");
    return csv.str();
}

std::string comparisonMarkdown(const compare::CornerErrors& errors, const std::vector<compare::PinSpread>& pins) {
    std::ostringstream md;
    const auto all = compare::figuresOf(allEntries(errors.tables));
    md << "## Shipped tables against cevtqa\n\n"
       << "The error of an entry is the shipped value over cevtqa's, less one, so a positive error means that the\n"
       << "shipped table is slower. An entry below 10 ps in either table is counted in picoseconds instead.\n"
       << "The pairs come from sign-off's reference check; the three-state output is compared by cevtqa at the\n"
       << "kit's own grid (see below). The histograms are in `build/report/" << errors.corner << "/histograms.csv` and\n"
       << "`histograms.png`.\n\n"
       << "| figure | value |\n|---|---|\n"
       << "| entries taken as a ratio | " << all.entries << " |\n"
       << "| entries counted in picoseconds | " << all.entriesPs << " |\n"
       << "| median error of the corner | " << (all.entries ? percent(all.median) : "none") << " |\n"
       << "| median of its size | " << (all.entries ? percent(medianSize(allEntries(errors.tables))).substr(1) : "none")
       << " |\n"
       << "| 5th and 95th percentile | "
       << (all.entries ? percent(all.p5) + ", " + percent(all.p95) : "none") << " |\n\n";

    // Arc rows
    md << "| cell | arc | when | timing type | entries | in ps | extrapolated | median | 5th | 95th | worst entry | worst in ps |\n"
       << "|---|---|---|---|---|---|---|---|---|---|---|---|\n";
    for (const auto& arc : arcFigures(errors.tables)) {
        const auto& f = arc.figures;
        md << "| " << arc.arc.cell << " | " << arcText(arc.arc) << " | " << arc.arc.when << " | " << arc.arc.timingType
           << " | " << f.entries << " | " << f.entriesPs << " | " << f.outside << " | ";
        if (f.entries > 0)
            md << percent(f.median) << " | " << percent(f.p5) << " | " << percent(f.p95) << " | "
               << worstText(f.worst, arc.worstTable) << " | ";
        else
            md << " | | | | ";
        md << (f.entriesPs > 0 ? worstPsText(f.worstPs, arc.worstPsTable) : "") << " |\n";
    }

    // Three-state output
    if (!errors.staView.empty()) {
        const auto table = allEntries(errors.tables);
        std::vector<compare::Entry> threeState;
        for (const auto& t : errors.tables)
            for (const auto& s : errors.staView)
                if (sameArc(t.arc, s.arc) && t.table == s.table) threeState.insert(threeState.end(), t.entries.begin(), t.entries.end());
        const auto sta = allEntries(errors.staView);
        md << "\n### Three-state output\n\n"
           << "The kit's three-state tables hold their index C as the external capacitor, and OpenSTA adds the\n"
           << "pin's own capacitance to the load it looks up. The table error sets the kit at C against cevtqa at C\n"
           << "plus cevtqa's own capacitance of the edge. The view from STA sets the kit at C plus the kit's own\n"
           << "capacitance against the same cevtqa value, and its excess over the table error is the size of the\n"
           << "load-convention finding. Sign-off pairs the tables index against index.\n\n"
           << "| figure | entries | in ps | extrapolated | median | median of size | 5th | 95th |\n"
           << "|---|---|---|---|---|---|---|---|\n"
           << figuresRow("table error", threeState) << figuresRow("view from STA", sta)
           << figuresRow("sign-off, index against index", errors.signoffThreeState) << "\n";
        if (!errors.signoffThreeState.empty())
            md << "Sign-off's own figure for these pairs (median of |cevtqa - kit| / kit) is "
               << percent(signoffMedian(errors.signoffThreeState)).substr(1) << ".\n";
        for (const auto& arc : errors.disableTransitions)
            md << "The rise_transition and fall_transition of " << arc.cell << " " << arcText(arc) << " ("
               << arc.timingType << ") are not compared, because cevtqa writes them from its own definition.\n";
    }

    // Pin capacitance
    if (!pins.empty()) {
        md << "\n### Pin capacitance\n\n"
           << "Each written capacitance beside its range over the states that were measured: every sensitizing\n"
           << "state of the pin's arc at the first slew and load, or every state of the charge deck.\n\n"
           << "| cell | pin | states | rise (fF) | rise range (fF) | of largest | fall (fF) | fall range (fF) | of largest |\n"
           << "|---|---|---|---|---|---|---|---|---|\n";
        for (const auto& pin : pins)
            md << "| " << pin.cell << " | " << pin.pin << " | " << pin.states << " | " << number(pin.writtenRise * 1e15)
               << " | " << number(pin.leastRise * 1e15) << " to " << number(pin.mostRise * 1e15) << " | "
               << number(pin.writtenRise / pin.mostRise, 3) << " | " << number(pin.writtenFall * 1e15) << " | "
               << number(pin.leastFall * 1e15) << " to " << number(pin.mostFall * 1e15) << " | "
               << number(pin.writtenFall / pin.mostFall, 3) << " |\n";
    }
    return md.str();
}

void plotHistograms(const compare::CornerErrors& errors, const std::string& folder) {
    fs::create_directories(folder);
    const fs::path data = fs::path(folder) / "histograms.dat";
    const fs::path script = fs::path(folder) / "histograms.gp";
    const fs::path png = fs::path(folder) / "histograms.png";

    // Count every table kind over the corner
    std::map<std::string, std::array<std::size_t, compare::kBins>> counts;
    for (const auto& name : kTables) counts[name] = {};
    for (const auto& table : errors.tables) {
        auto figures = compare::figuresOf(table.entries);
        auto& bins = counts[table.table];
        for (std::size_t bin = 0; bin < compare::kBins; ++bin) bins[bin] += figures.bins[bin];
    }
    std::ofstream out(data);
    out << "bin";
    for (const auto& name : kTables) out << " " << name;
    out << "\n";
    for (std::size_t bin = 0; bin < compare::kBins; ++bin) {
        out << "\"" << compare::binLabel(bin) << "\"";
        for (const auto& name : kTables) out << " " << counts[name][bin];
        out << "\n";
    }
    out.close();

    std::ofstream gp(script);
    gp << "set terminal pngcairo size 1200,800 noenhanced\n"
       << "set output '" << png.string() << "'\n"
       << "set multiplot layout 2,2 title 'Shipped over cevtqa, less one: " << errors.corner << " (bins of 5%, lower edge)'\n"
       << "set style data histograms\nset style histogram clustered gap 0.3\nset style fill solid 0.6\nset xtics rotate by -60\n"
       << "set ylabel 'entries'\nset key off\n";
    for (std::size_t k = 0; k < kTables.size(); ++k)
        gp << "set title '" << kTables[k] << "'\nplot '" << data.string() << "' using " << k + 2 << ":xtic(1)\n";
    gp << "unset multiplot\n";
    gp.close();

    const std::string command = "gnuplot '" + script.string() + "'";
    if (std::system(command.c_str()) != 0 || !fs::exists(png) || fs::file_size(png) == 0)
        throw std::runtime_error("gnuplot failed on " + script.string());
}

}  // namespace cevtqa::report
