// Kit paths, corners, netlist ports and cell areas
#pragma once

#include <map>
#include <stdexcept>
#include <string>
#include <vector>

namespace cevtqa::kit {

class Error : public std::runtime_error {
public:
    using std::runtime_error::runtime_error;
};

// The one kit cevtqa reads
inline constexpr const char* kKitName = "ihp-sg13g2";

// Paths under PDK_ROOT/PDK; throws Error for another kit name or a missing root or file
struct Kit {
    std::string pdkRoot;
    std::string pdk;
    std::string netlist;     // libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
    std::string modelsDir;   // libs.tech/ngspice/models
    std::string modelLib;    // models/cornerMOSlv.lib
    std::string spiceinit;   // libs.tech/ngspice/.spiceinit
    std::string lef;         // libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef
    std::string libertyDir;  // libs.ref/sg13g2_stdcell/lib

    std::string shippedLiberty(const std::string& corner) const;  // lib/sg13g2_stdcell_CORNER.lib
};
Kit openKit(const std::string& pdkRoot, const std::string& pdk);
Kit openKitFromEnvironment(const std::string& pdk = kKitName);  // PDK_ROOT from the environment

// Corner as simulated: models section from the name's prefix, supply and temperature from the name
struct Corner {
    std::string name;
    std::string models;  // mos_tt, mos_ss, mos_ff
    double vdd = 0.0;
    double temperature = 0.0;
};
Corner cornerFromName(const std::string& name);  // throws Error for an unknown prefix or garbled name

// Supply as the sweeps write it in corner and session names, to 0.1 mV (1p2000V)
std::string supplyText(double vdd);

// Subcircuit ports in netlist order; throws Error when the cell is missing
std::vector<std::string> subcircuitPorts(const std::string& netlist, const std::string& cell);

// Cell area in square micrometres from the LEF SIZE; throws Error when missing
double lefArea(const std::string& lef, const std::string& cell);

}  // namespace cevtqa::kit
