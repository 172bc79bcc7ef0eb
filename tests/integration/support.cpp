// Shared set-up of the integration tests
#include "support.h"

#include <sys/resource.h>

#include <cstdlib>
#include <filesystem>
#include <stdexcept>

#include "kit/kit.h"
#include "liberty/tree.h"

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
    return std::string(CEVTQA_SOURCE_DIR) + "/liberty/typ_1p20V_25C/cevtqa_typ_1p20V_25C.lib";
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

}  // namespace testing_support
