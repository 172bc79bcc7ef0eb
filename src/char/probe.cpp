// Probe and per-edge ranking of side states
#include <algorithm>
#include <iostream>

#include "char/flow.h"
#include "char/kinds.h"

namespace cevtqa::characterise {

namespace {

// Lump states within 0.5% of the slowest at a probe point. Otherwise states that differ only in pins
// far from the path (mux4_1 A0 under A1 to A3) each win some point and each run the whole grid.
constexpr double kRankTolerance = 0.005;

// Take first, middle and last
std::vector<double> probeIndex(const std::vector<double>& index) {
    if (index.size() < 3) return index;
    return {index.front(), index[index.size() / 2], index.back()};
}

std::vector<PointKey> probeKeys(const Run& run, std::size_t a, std::size_t first, std::size_t last) {
    const PinArc& arc = run.arcs[a];
    std::vector<PointKey> keys;
    for (std::size_t s = first; s < std::min(last, arc.states.size()); ++s)
        for (double slew : probeIndex(arc.index1))
            for (double load : probeIndex(arc.index2)) keys.push_back(keyOf(run, a, arc.states[s].vector, slew, load));
    return keys;
}

// Store the probe estimate
bool takeEstimate(Run& run, std::size_t a, std::size_t state) {
    const PinArc& arc = run.arcs[a];
    auto index1 = probeIndex(arc.index1), index2 = probeIndex(arc.index2);
    Estimate estimate{{index1, index2, {}}, {index1, index2, {}}, {index1, index2, {}}};
    for (double x1 : index1)
        for (double x2 : index2) {
            const Point& point = run.points.at(keyOf(run, a, arc.states[state].vector, x1, x2));
            if (!point.ok) {
                run.cells[arc.cell].leftOut.push_back("probe of " + arc.related + " failed: " + point.message);
                return false;
            }
            estimate.add(point.figures, run.header.slewDerate);
        }
    run.estimates[{a, arc.states[state].vector}] = estimate;
    return true;
}

// Delays of some states at every probe point, per output edge: rise[p][k] for state k at point p
struct ProbeDelays {
    std::vector<std::vector<double>> rise, fall;
};

ProbeDelays probeDelays(const Run& run, std::size_t a, const std::vector<std::size_t>& states) {
    const PinArc& arc = run.arcs[a];
    ProbeDelays delays;
    for (double x1 : probeIndex(arc.index1))
        for (double x2 : probeIndex(arc.index2)) {
            delays.rise.emplace_back();
            delays.fall.emplace_back();
            for (std::size_t s : states) {
                std::uint32_t side = arc.states[s].vector;
                const auto& figures = run.points.at(keyOf(run, a, side, x1, x2)).figures;
                delays.rise.back().push_back(edgeOf(run, arc, side, figures, true).delay);
                delays.fall.back().push_back(edgeOf(run, arc, side, figures, false).delay);
            }
        }
    return delays;
}

}  // namespace

// Rank one group per edge, among the states that give that edge
void rankGroup(Run& run, std::size_t groupIndex) {
    Group& group = run.groups[groupIndex];
    const PinArc& arc = run.arcs[group.arc];
    const ArcKind* kind = arcKind(arc.kind);
    for (bool rising : {true, false}) {
        std::vector<std::size_t> candidates;
        for (std::size_t s : group.covered)
            if (kind->gives(run, arc, arc.states[s].vector, rising)) candidates.push_back(s);
        if (candidates.empty()) continue;
        auto delays = probeDelays(run, group.arc, candidates);
        auto winners = cell::winnersPerEdge(delays.rise, delays.fall, kRankTolerance);
        for (std::size_t k : rising ? winners.rise : winners.fall)
            (rising ? group.riseStates : group.fallStates).insert(candidates[k]);
    }
}

void probeAndRank(Run& run) {
    // Split off the first states
    std::vector<PointKey> first, others;
    for (std::size_t a = 0; a < run.arcs.size(); ++a) {
        if (run.arcs[a].groups.empty()) continue;
        auto keys = probeKeys(run, a, 0, 1);
        first.insert(first.end(), keys.begin(), keys.end());
        keys = probeKeys(run, a, 1, run.arcs[a].states.size());
        others.insert(others.end(), keys.begin(), keys.end());
    }

    // Probe the first states from the seed
    simulate(run, first, "probe, first state of each arc");
    std::vector<bool> seeded(run.arcs.size(), false);
    for (std::size_t a = 0; a < run.arcs.size(); ++a)
        if (!run.arcs[a].states.empty() && !run.arcs[a].groups.empty()) seeded[a] = takeEstimate(run, a, 0);

    // Probe the rest from those estimates
    others.erase(std::remove_if(others.begin(), others.end(), [&](const PointKey& key) { return !seeded[key.arc]; }),
                 others.end());
    simulate(run, others, "probe, other states");

    // Rank every fully probed arc
    for (std::size_t a = 0; a < run.arcs.size(); ++a) {
        PinArc& arc = run.arcs[a];
        if (!seeded[a]) continue;
        bool complete = true;
        for (std::size_t s = 1; s < arc.states.size() && complete; ++s) complete = takeEstimate(run, a, s);
        if (!complete) continue;
        for (std::size_t g : arc.groups) rankGroup(run, g);
        arc.probed = true;
        if (arc.kind != "combinational") {
            std::cout << "cevtqa: " << run.cells[arc.cell].setup.name << " " << arc.related << " " << arc.kind << ": "
                      << arc.states.size() << " states, " << gridStates(run, arc).size() << " on the grid" << std::endl;
            continue;
        }

        // Pick the capacitance state among the ranked states, so it needs no grid of its own
        std::set<std::size_t> ranked;
        for (std::size_t g : arc.groups) {
            ranked.insert(run.groups[g].riseStates.begin(), run.groups[g].riseStates.end());
            ranked.insert(run.groups[g].fallStates.begin(), run.groups[g].fallStates.end());
        }
        std::vector<std::size_t> candidates(ranked.begin(), ranked.end());
        auto delays = probeDelays(run, a, candidates);
        std::vector<double> riseMost(candidates.size(), 0.0), fallMost(candidates.size(), 0.0);
        for (std::size_t point = 0; point < delays.rise.size(); ++point)
            for (std::size_t k = 0; k < candidates.size(); ++k) {
                riseMost[k] = std::max(riseMost[k], delays.rise[point][k]);
                fallMost[k] = std::max(fallMost[k], delays.fall[point][k]);
            }
        arc.capacitanceState = candidates.at(cell::rankPerEdge(riseMost, fallMost).rise);
        arc.capacitanceFromArc = true;

        // Report the grid states
        std::cout << "cevtqa: " << run.cells[arc.cell].setup.name << " " << arc.related << ": " << arc.states.size()
                  << " sensitizing states, " << gridStates(run, arc).size() << " on the grid" << std::endl;
    }
}

}  // namespace cevtqa::characterise
