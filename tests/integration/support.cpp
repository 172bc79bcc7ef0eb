// Shared set-up of the integration tests
#include "support.h"

#include <sys/resource.h>

#include <cctype>
#include <cstdlib>
#include <filesystem>
#include <sstream>
#include <stdexcept>

#include "kit/kit.h"
#include "liberty/tree.h"
#include "spice/deck.h"
#include "spice/session.h"

namespace fs = std::filesystem;
using namespace cevtqa;

namespace testing_support {

kit::Kit openKit() { return kit::openKitFromEnvironment("ihp-sg13g2"); }

characterise::CellSetup nand3(const kit::Kit& kit) {
    characterise::CellSetup cell;
    cell.name = "sg13g2_nand3_1";
    cell.ports = kit::subcircuitPorts(kit.netlist, cell.name);
    cell.inputs = {"A", "B", "C"};
    cell.output = "Y";
    return cell;
}

characterise::CellSetup inv8(const kit::Kit& kit) {
    characterise::CellSetup cell;
    cell.name = "sg13g2_inv_8";
    cell.ports = kit::subcircuitPorts(kit.netlist, cell.name);
    cell.inputs = {"A"};
    cell.output = "Y";
    return cell;
}

characterise::CellSetup cellSetup(const kit::Kit& kit, const liberty::Group& library, const std::string& name) {
    auto header = liberty::readHeader(library, "shipped library");
    return characterise::cellSetup(kit, liberty::readCell(library, header, name));
}

liberty::Header shippedHeader(const kit::Kit& kit, const std::string& corner) {
    std::string path = kit.shippedLiberty(corner);
    return liberty::readHeader(liberty::parseFile(path), path);
}

std::vector<characterise::ArcDeckPoint> onePoint(const liberty::Header& header, double slew, double load,
                                                 std::uint32_t side, bool outputStartsHigh) {
    const auto& t = header.thresholds;
    double rise = characterise::fullRamp(slew, t.slewLowerRise, t.slewUpperRise, header.slewDerate);
    double fall = characterise::fullRamp(slew, t.slewLowerFall, t.slewUpperFall, header.slewDerate);
    characterise::ArcDeckPoint point;
    point.slew = slew;
    point.load = load;
    point.side = side;
    point.outputStartsHigh = outputStartsHigh;
    point.window = characterise::windowFor(rise, fall, 1e-9, 0.5e-9, 0.5e-9);
    return {point};
}

std::string runFolder(const std::string& name) {
    fs::path folder = fs::current_path() / "integration_runs" / name;
    fs::remove_all(folder);
    fs::create_directories(folder);
    return folder.string();
}

std::string writtenLibrary() {
    const char* chosen = std::getenv("CEVTQA_WRITTEN_LIBRARY");
    if (chosen && *chosen) return chosen;
    return writtenLibrary("typ_1p20V_25C");
}

std::string writtenLibrary(const std::string& corner) {
    std::string variable = "CEVTQA_WRITTEN_LIBRARY_";
    for (char letter : corner) variable += static_cast<char>(std::toupper(static_cast<unsigned char>(letter)));
    const char* chosen = std::getenv(variable.c_str());
    if (chosen && *chosen) return chosen;
    return std::string(CEVTQA_SOURCE_DIR) + "/liberty/" + corner + "/cevtqa_" + corner + ".lib";
}

double childSeconds() {
    rusage usage{};
    getrusage(RUSAGE_CHILDREN, &usage);
    return usage.ru_utime.tv_sec + usage.ru_stime.tv_sec + 1e-6 * (usage.ru_utime.tv_usec + usage.ru_stime.tv_usec);
}

const liberty::Table& timingTable(const liberty::ShippedTiming& timing, const std::string& kind) {
    for (const auto& table : timing.tables)
        if (table.kind == kind) return table.table;
    std::string when = timing.when.empty() ? "" : " when " + timing.when;
    throw std::runtime_error("timing group of " + timing.relatedPin + when + " has no " + kind);
}

// ebufn_4 disable timed by its switching gate and its stack's inner node. The switching device is XN3 (gate
// net21) when A is low and XP2 (gate TE_B) when A is high, and the inner node is net22 (drained by XN2) or
// net24 (drained by XP3). The transient runs for settle after the ramp. Throws std::runtime_error when
// ngspice fails or a measure finds no crossing.
GateTiming gateTimedDelay(const cevtqa::kit::Kit& kit, const cevtqa::kit::Corner& corner, const cevtqa::liberty::Header& header, double slew,
                          bool dataHigh, double settle, double step, const std::string& folder) {
    const std::string kCell = "sg13g2_ebufn_4";
    auto ports = cevtqa::kit::subcircuitPorts(kit.netlist, kCell);
    if (ports != std::vector<std::string>{"Z", "A", "TE_B", "VDD", "VSS"})
        throw std::runtime_error(kCell + " ports are not Z A TE_B VDD VSS");

    // Set the ramp from the library's slew thresholds
    const auto& thresholds = header.thresholds;
    const double vdd = corner.vdd;
    const double ramp = slew * header.slewDerate / (thresholds.slewUpperRise - thresholds.slewLowerRise);
    const double first = 20e-12;
    const double stop = first + ramp + settle;
    const std::string gate = dataHigh ? "v(te_b)" : "v(xdut.net21)";
    const std::string inner = dataHigh ? "v(xdut.net24)" : "v(xdut.net22)";
    auto number = [](double value) { return cevtqa::spice::number(value); };

    // Write the sweep and the transient
    std::ostringstream deck;
    deck << "* " << kCell << " disable with A " << (dataHigh ? "high" : "low") << " at " << corner.name
         << ", gate of the switching device and inner node of the stack\n"
         << ".lib cornerMOSlv.lib " << corner.models << "\n.include sg13g2_stdcell.spice\n"
         << "vdd vdd 0 " << number(vdd) << "\n"
         << "va a 0 " << number(dataHigh ? vdd : 0.0) << "\n"
         << "vte_b te_b 0 pwl(0 0 " << number(first) << " 0 " << number(first + ramp) << " " << number(vdd) << ")\n"
         << "vz z 0 " << number(vdd / 2) << "\n"
         << "xdut " << cevtqa::spice::portNodes(ports) << " " << kCell << "\n"
         << ".control\nset num_threads=1\necho \"cevtqa ready\"\n"
         << "reset\noption temp=" << number(corner.temperature) << "\n"
         << "dc vte_b 0 " << number(vdd) << " " << number(vdd / 1000.0) << "\n"
         << "let current = abs(i(vz))\n"
         << "let tenth = 0.1 * current[0]\n"
         << "meas dc m_switch when current=$&tenth cross=1\n"
         << "let gate = " << gate << "\n"
         << "meas dc m_level find gate at=$&m_switch\n"
         << "set s_switch = \"$&m_switch\"\n"
         << "let inner = " << inner << "\n"
         << "meas dc m_inner find inner at=$&m_switch\n"
         << "set s_level = \"$&m_level\"\n"
         << "set s_inner = \"$&m_inner\"\n"
         << "reset\noption temp=" << number(corner.temperature) << "\n"
         << "tran " << number(step) << " " << number(stop) << " 0 " << number(step) << "\n"
         << "meas tran m_input when v(te_b)=" << number(thresholds.inputRise * vdd) << " rise=1\n"
         << "meas tran m_gate when " << gate << "=$s_level " << (dataHigh ? "rise" : "fall") << "=1\n"
         << "let m_delay = m_gate - m_input\n"
         << "meas tran m_node when " << inner << "=$s_inner " << (dataHigh ? "fall" : "rise") << "=last\n"
         << "let m_inner_delay = m_node - m_input\n"
         << "let share = i(vz) / i(vz)[0]\n"
         << "meas tran m_upper when share=" << cevtqa::spice::number(thresholds.slewUpperFall) << " fall=last\n"
         << "meas tran m_lower when share=" << cevtqa::spice::number(thresholds.slewLowerFall) << " fall=last\n"
         << "let m_fall = m_lower - m_upper\n"
         << "echo \"cevtqa point=0 switch=$s_switch level=$s_level delay=$&m_delay inner=$s_inner "
            "innerdelay=$&m_inner_delay fall=$&m_fall\"\n"
         << "quit\n.endc\n.end\n";

    // Run it and read the one line
    std::string name = std::string("disable_gate_") + corner.name + (dataHigh ? "_high" : "_low");
    auto result = cevtqa::spice::runSession(kit, folder, {name, deck.str(), 1});
    if (!result.ok) throw std::runtime_error(name + ": " + result.message);
    const auto& point = result.points[0];
    GateTiming timing;
    for (auto [field, value] : {std::pair{"switch", &timing.switchLevel}, std::pair{"level", &timing.gateLevel},
                                std::pair{"delay", &timing.delay}, std::pair{"inner", &timing.innerLevel},
                                std::pair{"innerdelay", &timing.innerDelay}, std::pair{"fall", &timing.currentFall}}) {
        auto read = point.get(field);
        if (!read) throw std::runtime_error(name + " printed no " + field + " in " + result.log);
        *value = *read;
    }
    return timing;
}


}  // namespace testing_support
