// Sweep points and their files
#include "scaling/points.h"

#include <cmath>
#include <fstream>
#include <iomanip>
#include <sstream>
#include <stdexcept>

#include "compare/csv.h"

namespace cevtqa::scaling {

namespace {

const char* kHeaderLine = "cell,related,kind,edge,side,models,temperature_c,vdd_v,state,delay_s,slew_s,session,message";
constexpr std::size_t kFields = 13;

struct StateNaming {
    PointState state;
    const char* name;
};

const StateNaming kStateNames[] = {
    {PointState::Ok, "ok"},
    {PointState::Failed, "failed"},
    {PointState::BelowFunctionalFloor, "below_functional_floor"},
    {PointState::BelowSwingFloor, "below_swing_floor"},
};

}  // namespace

const char* stateName(PointState state) {
    for (const StateNaming& naming : kStateNames)
        if (naming.state == state) return naming.name;
    throw std::invalid_argument("point state " + std::to_string(static_cast<int>(state)) + " has no name");
}

PointState stateFromName(const std::string& name) {
    for (const StateNaming& naming : kStateNames)
        if (name == naming.name) return naming.state;
    throw std::invalid_argument("unknown point state '" + name + "'");
}

bool sameArc(const EdgePoint& a, const EdgePoint& b) {
    return a.cell == b.cell && a.related == b.related && a.kind == b.kind && a.edge == b.edge;
}

std::string arcLabel(const EdgePoint& point) {
    if (point.kind == "three_state_enable") return point.cell + " " + point.related + " enable " + point.edge;
    return point.cell + " " + point.related + " " + point.edge;
}

void writePoints(const std::string& path, const std::vector<EdgePoint>& points) {
    // Refuse numbers the reader would not take back
    for (const EdgePoint& point : points)
        if (!std::isfinite(point.temperature) || !std::isfinite(point.vdd) || !std::isfinite(point.delay) ||
            !std::isfinite(point.slew))
            throw std::invalid_argument(path + ": " + arcLabel(point) + " at " + point.models +
                                        " has a number that is not finite");

    std::ofstream out(path);
    if (!out) throw std::runtime_error(path + ": can't be written");
    out << kHeaderLine << "\n" << std::setprecision(9);
    for (const EdgePoint& point : points) {
        out << compare::csvField(point.cell) << "," << compare::csvField(point.related) << ","
            << compare::csvField(point.kind) << "," << compare::csvField(point.edge) << "," << point.side << ","
            << compare::csvField(point.models) << "," << point.temperature << "," << point.vdd << ","
            << stateName(point.state) << "," << point.delay << "," << point.slew << ","
            << compare::csvField(point.session) << "," << compare::csvField(point.message) << "\n";
    }
    if (!out) throw std::runtime_error(path + ": write failed");
}

std::vector<EdgePoint> readPoints(const std::string& path) {
    std::ifstream in(path);
    if (!in) throw std::runtime_error(path + ": can't be read (the sweep writes it)");

    std::string line;
    if (!std::getline(in, line)) throw std::runtime_error(path + ": empty");
    if (!line.empty() && line.back() == '\r') line.pop_back();
    if (line != kHeaderLine) throw std::runtime_error(path + ":1: header is not " + std::string(kHeaderLine));

    std::vector<EdgePoint> points;
    for (int number = 2; std::getline(in, line); ++number) {
        if (!line.empty() && line.back() == '\r') line.pop_back();
        const std::string where = path + ":" + std::to_string(number);
        auto fields = compare::splitCsvRow(line, where);
        if (fields.size() != kFields)
            throw std::runtime_error(where + ": " + std::to_string(fields.size()) + " fields, expected " +
                                     std::to_string(kFields) + ": " + line);

        EdgePoint point;
        point.session = fields[11];
        auto garbled = [&](const std::string& why) {
            std::string place = point.session.empty() ? where : where + " (" + point.session + ")";
            return std::runtime_error(place + ": " + why + ": " + line);
        };
        auto figure = [&](std::size_t field, const char* name) {
            double value = 0.0;
            if (!compare::readNumber(fields[field], value))
                throw garbled(std::string(name) + " '" + fields[field] + "' is not a number");
            return value;
        };

        point.cell = fields[0];
        point.related = fields[1];
        point.kind = fields[2];
        point.edge = fields[3];
        double side = figure(4, "side");
        if (side < 0.0 || side != std::floor(side) || side > 4294967295.0)
            throw garbled("side '" + fields[4] + "' is not a vector number");
        point.side = static_cast<std::uint32_t>(side);
        point.models = fields[5];
        if (point.cell.empty() || point.related.empty() || point.models.empty())
            throw garbled("empty cell, related or models");
        if (point.kind != "combinational" && point.kind != "three_state_enable")
            throw garbled("kind '" + point.kind + "' is neither combinational nor three_state_enable");
        if (point.edge != "rise" && point.edge != "fall") throw garbled("edge '" + point.edge + "' is neither rise nor fall");

        point.temperature = figure(6, "temperature_c");
        point.vdd = figure(7, "vdd_v");
        try {
            point.state = stateFromName(fields[8]);
        } catch (const std::invalid_argument& error) {
            throw garbled(error.what());
        }
        point.delay = figure(9, "delay_s");
        point.slew = figure(10, "slew_s");
        point.message = fields[12];

        // Check the figures of a measured point
        if (point.state == PointState::Ok && (!(point.delay > 0.0) || !(point.slew > 0.0)))
            throw garbled("an ok point needs a positive delay and slew");
        points.push_back(point);
    }
    return points;
}

}  // namespace cevtqa::scaling
