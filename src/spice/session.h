// ngspice sessions and the worker pool
#pragma once

#include <string>
#include <vector>

#include "kit/kit.h"
#include "spice/output.h"

namespace cevtqa::spice {

// One rendered deck and the number of point lines it must print
struct Session {
    std::string name;  // for logs: CELL_CORNER_round
    std::string deck;
    int points = 0;
};

struct SessionResult {
    bool ok = false;
    bool cached = false;  // replayed from the result cache
    // The session died before its models loaded, or by a signal: the machine, not a point, is at fault
    bool environment = false;
    std::string message;  // why the session failed
    std::vector<PointOutput> points;
    double seconds = 0.0;
    std::string log;  // ngspice's session.log in the worker's folder
    std::string output;  // stored lines of a replayed session, which has no log
};

// Runs one ngspice process in runFolder with the kit's .spiceinit beside the deck.
// ngspice gets OMP_NUM_THREADS=1, PDK_ROOT and PDK of the kit; the log stays in runFolder.
SessionResult runSession(const kit::Kit& kit, const std::string& runFolder, const Session& session);

class ResultCache;

// Runs sessions on workers workers, each with its own folder runRoot/wNN and one ngspice at a time.
// With a cache, stored sessions are replayed and each finished one is stored as it ends. Progress lines
// name label. Results come back in the order of sessions.
std::vector<SessionResult> runSessions(const kit::Kit& kit, const std::string& runRoot,
                                       const std::vector<Session>& sessions, int workers,
                                       ResultCache* cache = nullptr, const std::string& label = "sessions");

// The first line that ngspice -v prints, for logs and cache keys
std::string ngspiceVersion();

}  // namespace cevtqa::spice
