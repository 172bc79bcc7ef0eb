// Leakage sweep against a plain operating point
#include <gtest/gtest.h>

#include <chrono>
#include <cmath>
#include <cstdint>
#include <cstdio>
#include <sstream>
#include <string>

#include "char/dc.h"
#include "kit/kit.h"
#include "scaling/leakage.h"
#include "scaling/leakage_sweep.h"
#include "spice/deck.h"
#include "spice/session.h"
#include "support.h"

using namespace cevtqa;

namespace {

// Held out 1.25 C past the 80 C grid point
constexpr double kHeldOut = 81.25;
constexpr double kVdd = 1.20;

// Leakage of one state at one temperature from a deck of its own: .temp, one copy, each source printed
double plainLeakage(const kit::Kit& kit, const characterise::CellSetup& cell, std::uint32_t vector,
                    const std::string& folder) {
    std::ostringstream deck, lets, echo;
    deck << "* " << cell.name << " leakage of " << scaling::leakageState(cell.inputs, vector) << " at " << kHeldOut
         << " C, plain operating point\n"
         << ".lib cornerMOSlv.lib mos_tt\n.include sg13g2_stdcell.spice\n"
         << ".temp " << spice::number(kHeldOut) << "\n"
         << "vdd vdd 0 " << spice::number(kVdd) << "\n";
    for (std::size_t k = 0; k < cell.inputs.size(); ++k) {
        std::string node = spice::nodeName(cell.inputs[k]);
        deck << "v" << node << " " << node << " 0 " << spice::number((vector >> k) & 1u ? kVdd : 0.0) << "\n";
        lets << "let c_" << node << " = i(v" << node << ")\n";
        echo << " " << node << "=$&c_" << node;
    }
    deck << "xdut " << spice::portNodes(cell.ports) << " " << cell.name << "\n"
         << ".control\nset num_threads=1\necho \"cevtqa ready\"\nop\n"
         << "let c_vdd = i(vdd)\n" << lets.str()
         << "echo \"cevtqa point=0 vdd=$&c_vdd" << echo.str() << "\"\nquit\n.endc\n.end\n";

    auto result = spice::runSession(kit, folder, {"plain_" + std::to_string(vector), deck.str(), 1});
    if (!result.ok) throw std::runtime_error("plain deck of vector " + std::to_string(vector) + ": " + result.message);

    // Add up the power that every source delivers
    const auto& point = result.points.at(0);
    auto current = [&](const std::string& name) {
        auto value = point.get(name);
        if (!value) throw std::runtime_error("plain deck printed no " + name);
        return *value;
    };
    double watts = -kVdd * current("vdd");
    for (std::size_t k = 0; k < cell.inputs.size(); ++k)
        if ((vector >> k) & 1u) watts -= kVdd * current(spice::nodeName(cell.inputs[k]));
    return watts;
}

}  // namespace

TEST(LeakageSweep, Nand3HeldOutPointAgainstPlainDeck) {
    auto start = std::chrono::steady_clock::now();
    double cpu = testing_support::childSeconds();
    auto kit = testing_support::openKit();
    auto cell = testing_support::nand3(kit);

    // Run the sweep for one cell at mos_tt and 1.20 V, every temperature
    scaling::LeakageSweepOptions options;
    options.cells = {cell.name};
    options.models = {"mos_tt"};
    options.supplies.assign(1, kVdd);
    options.workers = 2;
    options.out = testing_support::runFolder("leakage_sweep");
    options.commandLine = "LeakageSweep.Nand3HeldOutPointAgainstPlainDeck";
    std::printf("leakage sweep of %s at mos_tt and %.2f V\n", cell.name.c_str(), kVdd);
    auto result = scaling::runLeakageSweep(options);
    ASSERT_EQ(result.fits.size(), 8u);

    // Both the design-review state and one whose inputs deliver part of the power
    std::string folder = testing_support::runFolder("leakage_plain");
    for (std::uint32_t vector : {0b000u, 0b101u}) {
        std::string state = scaling::leakageState(cell.inputs, vector);
        const scaling::LeakagePoint* swept = nullptr;
        for (const auto& point : result.points)
            if (point.state == state && std::fabs(point.temperature - kHeldOut) < 1e-9) swept = &point;
        ASSERT_NE(swept, nullptr) << "sweep has no " << state << " at " << kHeldOut << " C";
        ASSERT_EQ(swept->role, scaling::LeakageRole::HeldOut);
        const scaling::LeakageFitRow* row = nullptr;
        for (const auto& fit : result.fits)
            if (fit.state == state) row = &fit;
        ASSERT_NE(row, nullptr) << "sweep has no fit of " << state;

        double plain = plainLeakage(kit, cell, vector, folder);
        double fitted = scaling::evaluate(row->fit, kHeldOut);
        std::printf("  %s at %.2f C: sweep %.6g W, plain deck %.6g W (%+.4f%%), fit %.6g W with %d segments "
                    "(%.2f of the bound)\n",
                    state.c_str(), kHeldOut, swept->watts, plain, 100.0 * (swept->watts / plain - 1.0), fitted,
                    row->fit.segments, std::fabs(fitted - plain) / scaling::leakageBound(plain));

        EXPECT_NEAR(swept->watts / plain, 1.0, 1e-3) << state;
        EXPECT_LE(std::fabs(fitted - plain), scaling::leakageBound(plain)) << state;
    }
    std::printf("%d operating points, %.0f s, %.0f s of ngspice CPU\n", result.operatingPoints,
                std::chrono::duration<double>(std::chrono::steady_clock::now() - start).count(),
                testing_support::childSeconds() - cpu);
}
