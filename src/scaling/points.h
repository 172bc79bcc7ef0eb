// Sweep points and their files
#pragma once

#include <cstdint>
#include <string>
#include <vector>

namespace cevtqa::scaling {

// What a point of the sweep holds
enum class PointState { Ok, Failed, BelowFunctionalFloor, BelowSwingFloor };

const char* stateName(PointState state);
PointState stateFromName(const std::string& name);  // throws std::invalid_argument

// One output edge of one arc at one models section, temperature and supply
struct EdgePoint {
    std::string cell;
    std::string related;
    std::string kind;  // combinational or three_state_enable
    std::string edge;  // rise or fall, of the output
    std::uint32_t side = 0;  // input vector of the side pins, as the probe ranked it
    std::string models;
    double temperature = 0.0;  // C
    double vdd = 0.0;
    PointState state = PointState::Ok;
    double delay = 0.0;  // seconds, measured for Ok
    double slew = 0.0;
    std::string session;  // session name and point index, empty when not run
    std::string message;  // what was measured below a floor, or why the point failed
};

// Same arc and edge
bool sameArc(const EdgePoint& a, const EdgePoint& b);

// Arc label as the reports write it: CELL RELATED edge, with "enable" before the edge for three_state_enable
std::string arcLabel(const EdgePoint& point);

// points.csv: one row per edge point; the reader throws std::runtime_error naming the file, line,
// session and point of a missing or garbled field
void writePoints(const std::string& path, const std::vector<EdgePoint>& points);
std::vector<EdgePoint> readPoints(const std::string& path);

}  // namespace cevtqa::scaling
