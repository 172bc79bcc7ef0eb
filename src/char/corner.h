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
    std::string cache;  // result cache file; empty: none (the command line's default is build/cache.sqlite)
    std::string commandLine;
};

// Characterise one corner
inline constexpr int kLeftOut = 3;
int characteriseCorner(const Options& options);

}  // namespace cevtqa::characterise
