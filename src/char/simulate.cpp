// Session rounds with reruns
#include <algorithm>
#include <filesystem>
#include <fstream>
#include <iostream>

#include "char/flow.h"
#include "char/kinds.h"

namespace fs = std::filesystem;

namespace cevtqa::characterise {

namespace {

// Seed a point whose arc has no estimate yet. Shipped delays stay below a few ns, and a short seed
// only costs a retry.
constexpr double kSeedDelay = 1e-9;
constexpr double kSeedSlew = 0.5e-9;

double rampRise(const Run& run, double slew) {
    const auto& t = run.header.thresholds;
    return fullRamp(slew, t.slewLowerRise, t.slewUpperRise, run.header.slewDerate);
}

double rampFall(const Run& run, double slew) {
    const auto& t = run.header.thresholds;
    return fullRamp(slew, t.slewLowerFall, t.slewUpperFall, run.header.slewDerate);
}

// Choose the first window
Window firstWindow(const Run& run, const PointKey& key) {
    double rise = rampRise(run, key.slew), fall = rampFall(run, key.slew);
    auto found = run.estimates.find({key.arc, key.side});
    if (found == run.estimates.end()) {
        found = run.estimates.lower_bound({key.arc, 0});
        if (found == run.estimates.end() || found->first.first != key.arc)
            return windowFor(rise, fall, kSeedDelay, kSeedSlew, kSeedSlew);
    }
    const Estimate& estimate = found->second;
    return windowFor(rise, fall, liberty::interpolate(estimate.delay, key.slew, key.load).value,
                     liberty::interpolate(estimate.slow, key.slew, key.load).value,
                     liberty::interpolate(estimate.fast, key.slew, key.load).value);
}

// Keep a failed session's log
void keepLog(const Run& run, const spice::SessionResult& result, const spice::Session& session) {
    fs::path failed = fs::path(run.options.runRoot) / "failed";
    if (result.cached) {
        fs::create_directories(failed);
        std::ofstream(failed / (session.name + ".log")) << "* replayed from the result cache, which keeps the point lines only\n"
                                                        << result.output;
        std::ofstream(failed / (session.name + ".sp")) << session.deck;
        return;
    }
    if (result.log.empty() || !fs::exists(result.log)) return;
    fs::create_directories(failed);
    fs::copy_file(result.log, failed / (session.name + ".log"), fs::copy_options::overwrite_existing);
    std::ofstream(failed / (session.name + ".sp")) << session.deck;
}

// Cut into even sessions
std::vector<std::vector<PointKey>> evenChunks(const std::vector<PointKey>& keys, std::size_t limit) {
    std::size_t count = (keys.size() + limit - 1) / limit;
    std::vector<std::vector<PointKey>> chunks;
    for (std::size_t c = 0, first = 0; c < count; ++c) {
        std::size_t size = keys.size() / count + (c < keys.size() % count ? 1 : 0);
        chunks.emplace_back(keys.begin() + first, keys.begin() + first + size);
        first += size;
    }
    return chunks;
}

}  // namespace

void Estimate::add(const ArcFigures& figures, double derate) {
    delay.values.push_back(std::max(figures.delay1, figures.delay2));
    slow.values.push_back(std::max(figures.slew1, figures.slew2) * derate);
    fast.values.push_back(std::min(figures.slew1, figures.slew2) * derate);
}

// Run points with reruns
void simulate(Run& run, const std::vector<PointKey>& wanted, const std::string& label) {
    std::vector<PointKey> todo;
    std::set<PointKey> queued;
    for (const auto& key : wanted) {
        auto& point = run.points[key];
        if (point.done || !queued.insert(key).second) continue;
        point.window = firstWindow(run, key);
        point.sessionLimit = static_cast<std::size_t>(run.options.pointsPerSession);
        todo.push_back(key);
    }

    for (int attempt = 0; !todo.empty(); ++attempt) {
        // Stop before passing the cap; replayed transients count too, so a warm cache hides no cost
        if (run.options.mostTransients > 0 && run.transients + static_cast<int>(todo.size()) > run.options.mostTransients)
            throw std::runtime_error(label + ": " + std::to_string(todo.size()) + " more transients would pass the cap of " +
                                     std::to_string(run.options.mostTransients) + " (" + std::to_string(run.transients) +
                                     " run so far)");

        // Cut into sessions per arc
        std::map<std::pair<std::size_t, std::size_t>, std::vector<PointKey>> groups;
        for (const auto& key : todo) groups[{key.arc, run.points[key].sessionLimit}].push_back(key);
        std::vector<spice::Session> sessions;
        std::vector<std::vector<PointKey>> members;
        for (const auto& [group, keys] : groups) {
            const ArcKind* kind = arcKind(run.arcs[group.first].kind);
            int part = 0;
            for (const auto& chunk : evenChunks(keys, group.second)) {
                sessions.push_back(kind->render(run, group.first, chunk, part++));
                members.push_back(chunk);
            }
        }
        std::string round = label + (attempt ? " retry " + std::to_string(attempt) : "");
        std::cout << "cevtqa: " << round << ": " << todo.size() << " transients in " << sessions.size() << " sessions"
                  << std::endl;
        auto results = runRound(run, sessions, round);

        // Stop on a failed machine
        for (std::size_t s = 0; s < sessions.size(); ++s)
            if (results[s].environment) {
                keepLog(run, results[s], sessions[s]);
                throw std::runtime_error("session " + sessions[s].name + ": " + results[s].message);
            }

        // Judge every point
        std::vector<PointKey> retry;
        for (std::size_t s = 0; s < sessions.size(); ++s) {
            if (results[s].cached) run.cachedTransients += static_cast<int>(members[s].size());
            auto& cost = run.cellCost[run.arcs[members[s].front().arc].cell];
            cost.first += static_cast<int>(members[s].size());
            cost.second += results[s].seconds;
            if (!results[s].ok) keepLog(run, results[s], sessions[s]);
            for (std::size_t p = 0; p < members[s].size(); ++p) {
                const PointKey& key = members[s][p];
                Point& point = run.points[key];
                run.transients++;

                // Split dead sessions, then fail
                if (!results[s].ok) {
                    run.reruns["dead session"]++;
                    if (members[s].size() > 1) {
                        point.sessionLimit = std::max<std::size_t>(1, members[s].size() / 2);
                        retry.push_back(key);
                        continue;
                    }
                    if (++point.crashes < 2) {
                        retry.push_back(key);
                        continue;
                    }
                    point.done = true;
                    point.ok = false;
                    point.message = "session " + sessions[s].name + " failed twice on this point alone: " +
                                    results[s].message;
                    continue;
                }

                // Judge the point and act
                const ArcKind* kind = arcKind(run.arcs[key.arc].kind);
                auto verdict = kind->judge(run, key, point, results[s].points[p]);
                double needed = verdict.status == PointStatus::Ok ? stepFor(verdict.figures, run.header.slewDerate,
                                                                          rampRise(run, key.slew), rampFall(run, key.slew))
                                                                  : point.window.step;
                switch (nextAction(verdict.status, point.window.step, needed, point.attempts)) {
                    case Next::Accept:
                        point.done = true;
                        point.ok = true;
                        point.figures = verdict.figures;
                        break;
                    case Next::RefineStep:
                        run.reruns["finer step"]++;
                        point.attempts.stepCorrections++;
                        point.window.step = needed;
                        retry.push_back(key);
                        break;
                    case Next::HalveStep:
                        run.reruns["aborted"]++;
                        point.attempts.aborts++;
                        point.window.step *= 0.5;
                        retry.push_back(key);
                        break;
                    case Next::DoubleWindow:
                        run.reruns["doubled window"]++;
                        point.attempts.doublings++;
                        point.window = doubled(point.window, rampRise(run, key.slew), rampFall(run, key.slew));
                        retry.push_back(key);
                        break;
                    case Next::Fail:
                        point.done = true;
                        point.ok = false;
                        point.message = verdict.status == PointStatus::Ok
                                            ? "step still coarse for the point's own edges after " +
                                                  std::to_string(kMostStepCorrections) + " corrections"
                                            : verdict.message + " (after " + std::to_string(point.attempts.doublings) +
                                                  " doublings)";
                        keepLog(run, results[s], sessions[s]);
                        break;
                }
            }
        }
        todo = retry;
    }
}

std::vector<spice::SessionResult> runRound(Run& run, const std::vector<spice::Session>& sessions,
                                           const std::string& label) {
    auto results = spice::runSessions(run.kit, run.options.runRoot, sessions, run.options.workers, run.cache.get(),
                                      run.corner.name + " " + label);

    // Count the round into the run
    run.rounds++;
    for (const auto& result : results) {
        run.sessions++;
        if (result.cached) {
            run.cachedSessions++;
            run.cachedSeconds += result.seconds;
        } else {
            run.sessionSeconds += result.seconds;
        }
    }
    std::cout << "cevtqa: " << run.corner.name << ": round " << run.rounds << " done (" << label << "), "
              << run.sessions << " sessions so far, " << run.cachedSessions << " of them cached" << std::endl;
    return results;
}

}  // namespace cevtqa::characterise
