// Characterisation of cells at one corner
#pragma once

#include <string>
#include <vector>

namespace cevtqa::characterise {

struct Options {
    std::string corner;
    std::vector<std::string> cells;
    std::string libRoot = "build/lib";
    std::string runRoot = "build/run";
    std::string pdkRoot;              // empty: PDK_ROOT from the environment
    std::string pdk = "ihp-sg13g2";
    std::string shippedLiberty;       // empty: the kit's library of the corner
    int workers = 1;
    int pointsPerSession = 60;
    int mostTransients = 0;  // 0: no cap; otherwise a round that would pass it stops the corner
    std::string commandLine;
};

// Writes LIBROOT/CORNER/header.lib and LIBROOT/CORNER/cells/CELL.lib after removing LIBROOT/CORNER,
// and LIBROOT/CORNER/complete last. A cell whose points fail or whose tables miss a simulated point
// off their grid is left out and listed in LIBROOT/CORNER/left_out.txt, and the run returns kLeftOut
// after writing the rest. Throws on a stopped corner or a failed machine.
inline constexpr int kLeftOut = 3;
int characteriseCorner(const Options& options);

}  // namespace cevtqa::characterise
