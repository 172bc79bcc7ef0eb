// cevtqa command line
#include <algorithm>
#include <cmath>
#include <exception>
#include <filesystem>
#include <fstream>
#include <iostream>
#include <sstream>
#include <stdexcept>
#include <string>
#include <thread>
#include <vector>

#include "char/corner.h"
#include "command_line.h"
#include "compare/capacitance.h"
#include "compare/corners.h"
#include "compare/errors.h"
#include "compare/findings.h"
#include "compare/library.h"
#include "compare/reference.h"
#include "report/comparison.h"
#include "report/findings.h"
#include "report/pending.h"
#include "report/sweep.h"
#include "scaling/kfactor.h"
#include "scaling/leakage_sweep.h"
#include "scaling/sweep.h"
#include "kit/kit.h"
#include "liberty/header.h"
#include "liberty/tree.h"

namespace {

using cevtqa::cli::number;
using cevtqa::cli::positive;
using cevtqa::cli::split;
using cevtqa::cli::UsageError;

const char* kUsage =
    "usage: cevtqa characterise --corner CORNER --cells CELL[,CELL...] [-j N] [--lib-root DIR]\n"
    "                           [--run-root DIR] [--points-per-session N] [--most-transients N]\n"
    "                           [--pdk NAME] [--liberty FILE] [--cache FILE | --no-cache]\n"
    "       cevtqa header --corner CORNER [--liberty FILE] [--pdk NAME]\n"
    "       cevtqa compare --corner CORNER --library FILE --reference FILE --pin-capacitance FILE[,FILE...]\n"
    "                      --out DIR [--liberty FILE] [--pdk NAME]\n"
    "       cevtqa findings --out FILE [--pdk NAME] {--corner CORNER --library FILE --arc-findings FILE[,FILE...]}...\n"
    "       cevtqa sweep --cells CELL[,CELL...] [--arcs CELL:PIN[,...]] [--models M[,M...]] [--temperatures T[,T...]]\n"
    "                    [--top VOLTS] [--bottom VOLTS] [--out DIR] [-j N] [--most-transients N] [--pdk NAME] [--cache FILE | --no-cache]\n"
    "       cevtqa heldout [--fits FILE] [--pending FILE] [--out DIR] [-j N] [--most-transients N] [--pdk NAME]\n"
    "                      [--cache FILE | --no-cache]\n"
    "       cevtqa kfactor --points FILE [--library FILE] [--out DIR] [-j N] [--cache FILE | --no-cache]\n"
    "       cevtqa leakage --cells CELL[,CELL...] [--models M[,M...]] [--supplies V[,V...]] [--out DIR] [-j N]\n"
    "                      [--most-points N] [--pdk NAME] [--cache FILE | --no-cache]\n";

namespace fs = std::filesystem;

void writeText(const fs::path& path, const std::string& text) {
    fs::create_directories(path.parent_path().empty() ? fs::path(".") : path.parent_path());
    std::ofstream out(path);
    out << text;
    if (!out.flush()) throw std::runtime_error("cannot write " + path.string());
}

// Shipped tables of one corner against the written library, with the pin capacitance spread
int compareCorner(const std::vector<std::string>& args) {
    std::string corner, library, reference, out, shippedPath, pdk = cevtqa::kit::kKitName;
    std::vector<std::string> pinFiles;
    for (std::size_t i = 1; i < args.size(); ++i) {
        const std::string& arg = args[i];
        if (i + 1 >= args.size()) throw UsageError(arg + " needs a value");
        const std::string& value = args[++i];
        if (arg == "--corner") corner = value;
        else if (arg == "--library") library = value;
        else if (arg == "--reference") reference = value;
        else if (arg == "--pin-capacitance") pinFiles = split(value);
        else if (arg == "--out") out = value;
        else if (arg == "--liberty") shippedPath = value;
        else if (arg == "--pdk") pdk = value;
        else throw UsageError("unknown option " + arg);
    }
    if (corner.empty() || library.empty() || reference.empty() || out.empty() || pinFiles.empty())
        throw UsageError("compare needs --corner, --library, --reference, --pin-capacitance and --out");

    // Read the libraries and sign-off's pairs
    auto written = cevtqa::compare::readLibrary(library, corner, {});
    if (shippedPath.empty()) shippedPath = cevtqa::kit::openKitFromEnvironment(pdk).shippedLiberty(corner);
    std::vector<std::string> cells;
    for (const auto& cell : written.cells) cells.push_back(cell.name);
    auto shipped = cevtqa::compare::readLibrary(shippedPath, corner, cells);
    auto errors = cevtqa::compare::cornerErrors(written, shipped, cevtqa::compare::readReference(reference), reference);
    std::vector<cevtqa::compare::StateCapacitance> states;
    for (const auto& file : pinFiles) {
        auto more = cevtqa::compare::readPinCapacitance(file);
        states.insert(states.end(), more.begin(), more.end());
    }
    auto pins = cevtqa::compare::pinSpreads(written, states);

    // Write the histograms, the plot and the report section
    writeText(fs::path(out) / "histograms.csv", cevtqa::report::histogramsCsv(errors));
    writeText(fs::path(out) / "comparison.md", cevtqa::report::comparisonMarkdown(errors, pins));
    cevtqa::report::plotHistograms(errors, out);
    std::cout << "cevtqa: " << corner << ": wrote " << out << "/histograms.csv, histograms.png and comparison.md"
              << std::endl;
    return 0;
}

// Findings of every shipped corner, with the corners against each other
int findings(const std::vector<std::string>& args, const std::string& commandLine) {
    struct CornerArgs {
        std::string corner, library;
        std::vector<std::string> arcFindings;
    };
    std::vector<CornerArgs> corners;
    std::string out, pdk = cevtqa::kit::kKitName;
    for (std::size_t i = 1; i < args.size(); ++i) {
        const std::string& arg = args[i];
        if (i + 1 >= args.size()) throw UsageError(arg + " needs a value");
        const std::string& value = args[++i];
        if (arg == "--out") out = value;
        else if (arg == "--pdk") pdk = value;
        else if (arg == "--corner") corners.push_back({value, "", {}});
        else if (corners.empty()) throw UsageError(arg + " needs a --corner before it");
        else if (arg == "--library") corners.back().library = value;
        else if (arg == "--arc-findings") corners.back().arcFindings = split(value);
        else throw UsageError("unknown option " + arg);
    }
    if (out.empty() || corners.size() < 2) throw UsageError("findings needs --out and at least two corners");

    // Read every corner's shipped and written library
    auto kit = cevtqa::kit::openKitFromEnvironment(pdk);
    std::vector<cevtqa::compare::Library> shipped, written;
    std::vector<cevtqa::report::CornerRun> runs;
    std::vector<cevtqa::compare::Finding> all;
    for (const auto& c : corners) {
        if (c.library.empty() || c.arcFindings.empty())
            throw UsageError("corner " + c.corner + " needs --library and --arc-findings");
        written.push_back(cevtqa::compare::readLibrary(c.library, c.corner, {}));
        std::vector<std::string> cells;
        for (const auto& cell : written.back().cells) cells.push_back(cell.name);
        shipped.push_back(cevtqa::compare::readLibrary(kit.shippedLiberty(c.corner), c.corner, cells));
        runs.push_back({c.corner, c.library, cevtqa::report::libraryCommand(c.library)});
        for (const auto& file : c.arcFindings) {
            auto rows = cevtqa::compare::readArcFindings(file, c.corner);
            all.insert(all.end(), rows.begin(), rows.end());
        }
        auto functions = cevtqa::compare::functionFindings(shipped.back(), written.back());
        all.insert(all.end(), functions.begin(), functions.end());
    }

    // Compare the headers and the corners against each other
    auto headers = cevtqa::compare::headerFindings(shipped);
    all.insert(all.end(), headers.begin(), headers.end());
    auto comparison = cevtqa::compare::compareCorners(shipped, written);
    auto order = cevtqa::report::orderFindings(comparison);
    all.insert(all.end(), order.begin(), order.end());
    writeText(out, cevtqa::report::findingsMarkdown(commandLine, runs, all, comparison));
    std::cout << "cevtqa: wrote " << out << ": " << all.size() << " findings over " << corners.size() << " corners"
              << std::endl;
    return 0;
}

// Supply and temperature sweep; exit status 3 when a point or a pick failed
int sweep(const std::vector<std::string>& args, const std::string& commandLine) {
    cevtqa::scaling::SweepOptions options;
    options.commandLine = commandLine;
    options.cache = "build/cache.sqlite";
    options.workers = static_cast<int>(std::max(1u, std::thread::hardware_concurrency()));
    for (std::size_t i = 1; i < args.size(); ++i) {
        const std::string& arg = args[i];
        auto value = [&]() -> std::string {
            if (i + 1 >= args.size()) throw UsageError(arg + " needs a value");
            return args[++i];
        };
        if (arg == "--cells") options.cells = split(value());
        else if (arg == "--arcs") options.arcs = split(value());
        else if (arg == "--models") options.models = split(value());
        else if (arg == "--temperatures") {
            options.temperatures.clear();
            for (const auto& item : split(value())) options.temperatures.push_back(number(item, arg));
        } else if (arg == "--top") options.top = number(value(), arg);
        else if (arg == "--bottom") options.bottom = number(value(), arg);
        else if (arg == "--out") options.out = value();
        else if (arg == "-j") options.workers = positive(value(), "-j");
        else if (arg == "--most-transients") options.mostTransients = positive(value(), arg);
        else if (arg == "--pdk") options.pdk = value();
        else if (arg == "--cache") options.cache = value();
        else if (arg == "--no-cache") options.cache.clear();
        else throw UsageError("unknown option " + arg);
    }
    if (options.cells.empty()) throw UsageError("--cells is required");
    for (const auto& models : options.models)
        if (models != "mos_tt" && models != "mos_ss" && models != "mos_ff")
            throw UsageError("--models takes mos_tt, mos_ss and mos_ff, got " + models);

    auto result = cevtqa::scaling::runSweep(options);

    // Name what failed
    int failed = 0;
    for (const auto& point : result.points)
        if (point.state == cevtqa::scaling::PointState::Failed && !point.session.empty()) {
            std::cerr << "cevtqa: sweep: failed: " << cevtqa::scaling::arcLabel(point) << " " << point.models << " "
                      << point.temperature << " C " << point.vdd << " V: " << point.message << std::endl;
            ++failed;
        }
    for (const auto& row : result.picks)
        if (!row.pick.ok) ++failed;
    std::cout << "cevtqa: wrote " << options.out << "/supply_temperature.md" << std::endl;
    return failed ? cevtqa::scaling::kPointsFailed : 0;
}

// Fresh runs of points drawn from the committed fits; exit status 3 when one misses or fails
int heldOut(const std::vector<std::string>& args, const std::string& commandLine) {
    cevtqa::scaling::SweepOptions options;
    options.commandLine = commandLine;
    options.cache = "build/cache.sqlite";
    options.out = "build/heldout";
    options.workers = static_cast<int>(std::max(1u, std::thread::hardware_concurrency()));
    std::string fits = "reports/delay_fits.csv", pending = "signoff/pending";
    for (std::size_t i = 1; i < args.size(); ++i) {
        const std::string& arg = args[i];
        auto value = [&]() -> std::string {
            if (i + 1 >= args.size()) throw UsageError(arg + " needs a value");
            return args[++i];
        };
        if (arg == "--fits") fits = value();
        else if (arg == "--pending") pending = value();
        else if (arg == "--out") options.out = value();
        else if (arg == "-j") options.workers = positive(value(), "-j");
        else if (arg == "--most-transients") options.mostTransients = positive(value(), arg);
        else if (arg == "--pdk") options.pdk = value();
        else if (arg == "--cache") options.cache = value();
        else if (arg == "--no-cache") options.cache.clear();
        else throw UsageError("unknown option " + arg);
    }

    auto rows = cevtqa::report::readPending(pending);
    auto check = cevtqa::scaling::runFreshCheck(options, fits);

    // A point in a left-out interval needs its fit on the pending list
    int uncovered = 0;
    for (const auto& point : check.leftOut) {
        std::string prefix = "fits:delay:" + point.cell + "/" + point.related + "/";
        bool listed = std::any_of(rows.begin(), rows.end(), [&](const cevtqa::report::PendingRow& row) {
            return row.key.rfind(prefix, 0) == 0 && row.key.find("/" + point.models + "/") != std::string::npos;
        });
        std::cout << "cevtqa: held-out check: not judged, fit left out: " << point.message << " at " << point.temperature
                  << " C" << (listed ? "" : " (no fits:delay: row on " + pending + ")") << std::endl;
        if (!listed) ++uncovered;
    }

    // Name every miss
    for (const auto& point : check.points) {
        if (!point.ok)
            std::cerr << "cevtqa: held-out check: failed: " << point.cell << " " << point.related << " " << point.edge
                      << " " << point.models << " " << point.temperature << " C " << point.vdd << " V: " << point.message
                      << std::endl;
        else if (point.share > 1.0)
            std::cerr << "cevtqa: held-out check: missed: " << point.cell << " " << point.related << " " << point.edge
                      << " " << point.models << " " << point.temperature << " C " << point.vdd << " V: "
                      << (point.predicted / point.measured - 1.0) * 100.0 << "% (" << point.share << " of the bound)"
                      << std::endl;
    }
    std::cout << "cevtqa: held-out check: " << check.gate.points << " edges judged, worst " << check.gate.worstLabel << " "
              << check.gate.worstError * 100.0 << "% (" << check.gate.worstShare << " of the bound); "
              << check.transients << " transients, " << check.sessionSeconds << " s of ngspice; wrote " << options.out
              << "/fresh_check.csv" << std::endl;
    writeText(options.out + "/fresh_check.md", cevtqa::report::freshCheckMarkdown(check, commandLine));
    return check.pass && !uncovered ? 0 : cevtqa::scaling::kPointsFailed;
}

// Linear k-factors against the sweep, and as OpenSTA scales them; exit status 3 when a path point failed
int kfactor(const std::vector<std::string>& args, const std::string& commandLine) {
    cevtqa::scaling::KFactorOptions options;
    options.commandLine = commandLine;
    options.cache = "build/cache.sqlite";
    options.workers = static_cast<int>(std::max(1u, std::thread::hardware_concurrency()));
    for (std::size_t i = 1; i < args.size(); ++i) {
        const std::string& arg = args[i];
        auto value = [&]() -> std::string {
            if (i + 1 >= args.size()) throw UsageError(arg + " needs a value");
            return args[++i];
        };
        if (arg == "--points") options.points = value();
        else if (arg == "--library") options.library = value();
        else if (arg == "--out") options.out = value();
        else if (arg == "-j") options.workers = positive(value(), "-j");
        else if (arg == "--cache") options.cache = value();
        else if (arg == "--no-cache") options.cache.clear();
        else throw UsageError("unknown option " + arg);
    }
    if (options.points.empty()) throw UsageError("--points is required");

    auto result = cevtqa::scaling::runKFactor(options);
    for (const auto& failure : result.failures) std::cerr << "cevtqa: kfactor: failed: " << failure << std::endl;
    std::cout << "cevtqa: wrote " << options.out << "/kfactor.md" << std::endl;
    return result.failures.empty() ? 0 : cevtqa::scaling::kPointsFailed;
}

// Leakage over temperature; exit status 3 when a state missed its fit or its gate
int leakage(const std::vector<std::string>& args, const std::string& commandLine) {
    cevtqa::scaling::LeakageSweepOptions options;
    options.commandLine = commandLine;
    options.cache = "build/cache.sqlite";
    options.workers = static_cast<int>(std::max(1u, std::thread::hardware_concurrency()));
    for (std::size_t i = 1; i < args.size(); ++i) {
        const std::string& arg = args[i];
        auto value = [&]() -> std::string {
            if (i + 1 >= args.size()) throw UsageError(arg + " needs a value");
            return args[++i];
        };
        if (arg == "--cells") options.cells = split(value());
        else if (arg == "--models") options.models = split(value());
        else if (arg == "--supplies") {
            options.supplies.clear();
            for (const auto& item : split(value())) options.supplies.push_back(number(item, arg));
        } else if (arg == "--out") options.out = value();
        else if (arg == "-j") options.workers = positive(value(), "-j");
        else if (arg == "--most-points") options.mostPoints = positive(value(), arg);
        else if (arg == "--pdk") options.pdk = value();
        else if (arg == "--cache") options.cache = value();
        else if (arg == "--no-cache") options.cache.clear();
        else throw UsageError("unknown option " + arg);
    }
    if (options.cells.empty()) throw UsageError("--cells is required");
    for (const auto& models : options.models)
        if (models != "mos_tt" && models != "mos_ss" && models != "mos_ff")
            throw UsageError("--models takes mos_tt, mos_ss and mos_ff, got " + models);
    for (double vdd : options.supplies)
        if (!(vdd > 0.0)) throw UsageError("--supplies takes positive volts");
    if (options.supplies.empty()) throw UsageError("--supplies needs at least one supply");

    // Name every state that missed
    auto result = cevtqa::scaling::runLeakageSweep(options);
    int missed = 0;
    for (const auto& row : result.fits)
        if (!row.passed()) {
            std::cerr << "cevtqa: leakage: missed: " << cevtqa::scaling::missText(row) << std::endl;
            ++missed;
        }
    std::cout << "cevtqa: wrote " << options.out << "/leakage.csv, leakage_fits.csv, leakage_misses.csv and leakage.md" << std::endl;
    return missed ? cevtqa::scaling::kLeakageMissed : 0;
}

}  // namespace

int main(int argc, char** argv) {
    std::vector<std::string> args(argv + 1, argv + argc);
    if (args.empty()) {
        std::cerr << kUsage;
        return 2;
    }

    // Keep the command line
    std::string commandLine = "cevtqa";
    for (const auto& arg : args) commandLine += " " + arg;

    try {
        if (args[0] == "compare") return compareCorner(args);
        if (args[0] == "findings") return findings(args, commandLine);
        if (args[0] == "sweep") return sweep(args, commandLine);
        if (args[0] == "heldout") return heldOut(args, commandLine);
        if (args[0] == "kfactor") return kfactor(args, commandLine);
        if (args[0] == "leakage") return leakage(args, commandLine);
        cevtqa::characterise::Options options;
        options.commandLine = commandLine;
        options.cache = "build/cache.sqlite";
        options.workers = static_cast<int>(std::max(1u, std::thread::hardware_concurrency()));
        std::string command = args[0];

        // Parse the options
        for (std::size_t i = 1; i < args.size(); ++i) {
            const std::string& arg = args[i];
            auto value = [&]() -> std::string {
                if (i + 1 >= args.size()) throw UsageError(arg + " needs a value");
                return args[++i];
            };
            if (arg == "--corner") options.corner = value();
            else if (arg == "--cells") options.cells = split(value());
            else if (arg == "-j") options.workers = positive(value(), "-j");
            else if (arg == "--lib-root") options.libRoot = value();
            else if (arg == "--run-root") options.runRoot = value();
            else if (arg == "--points-per-session") options.pointsPerSession = positive(value(), arg);
            else if (arg == "--most-transients") options.mostTransients = positive(value(), arg);
            else if (arg == "--pdk") options.pdk = value();
            else if (arg == "--liberty") options.shippedLiberty = value();
            else if (arg == "--cache") options.cache = value();
            else if (arg == "--no-cache") options.cache.clear();
            else throw UsageError("unknown option " + arg);
        }
        if (options.corner.empty()) throw UsageError("--corner is required");

        // Check a header only
        if (command == "header") {
            auto kit = cevtqa::kit::openKitFromEnvironment(options.pdk);
            std::string path = options.shippedLiberty.empty() ? kit.shippedLiberty(options.corner) : options.shippedLiberty;
            auto header = cevtqa::liberty::readHeader(cevtqa::liberty::parseFile(path), path);
            cevtqa::liberty::checkCorner(header, options.corner);
            std::cout << "cevtqa: " << path << ": corner " << options.corner << " agrees ("
                      << header.operating.voltage << " V, " << header.operating.temperature << " C)" << std::endl;
            return 0;
        }

        // Characterise the corner
        if (command == "characterise") {
            if (options.cells.empty()) throw UsageError("--cells is required");
            return cevtqa::characterise::characteriseCorner(options);
        }
        throw UsageError("unknown command " + command);
    } catch (const UsageError& error) {
        std::cerr << "cevtqa: " << error.what() << "\n" << kUsage;
        return 2;
    } catch (const std::exception& error) {
        std::cerr << "cevtqa: error: " << error.what() << std::endl;
        return 1;
    }
}
