// Session result cache
#pragma once

#include <map>
#include <mutex>
#include <optional>
#include <stdexcept>
#include <string>
#include <vector>

#include "kit/kit.h"
#include "spice/session.h"

struct sqlite3;

namespace cevtqa::spice {

class CacheError : public std::runtime_error {
public:
    using std::runtime_error::runtime_error;
};

std::string sha256Hex(const std::string& data);

// Kit files that a deck reaches: its .lib sections and .include files, followed through the files they
// include, the kit's .spiceinit and the OSDI binaries that it loads. Throws CacheError for a file that
// can't be found.
std::vector<std::string> reachedFiles(const kit::Kit& kit, const std::string& deck);

// One row per session in an SQLite file, keyed by the SHA-256 of the deck, the content of every kit file
// that it reaches and the ngspice version line. A row is written only for a session that ngspice ran to
// its end, in one statement, so a killed run leaves no partial row.
class ResultCache {
public:
    // Opens or creates path; throws CacheError, naming path, for a file that is no cevtqa cache
    ResultCache(const std::string& path, const kit::Kit& kit, const std::string& ngspiceVersion);
    ~ResultCache();
    ResultCache(const ResultCache&) = delete;
    ResultCache& operator=(const ResultCache&) = delete;

    std::string key(const Session& session);
    std::optional<SessionResult> find(const Session& session);
    void store(const Session& session, const SessionResult& result);
    int rows();
    const std::string& path() const { return path_; }

private:
    std::string fileDigest(const std::string& file);
    void check(int code, const std::string& what);

    std::string path_;
    kit::Kit kit_;
    std::string version_;
    sqlite3* database_ = nullptr;
    std::mutex mutex_;
    std::map<std::string, std::string> fileDigests_;
    std::map<std::string, std::string> reachDigests_;
};

}  // namespace cevtqa::spice
