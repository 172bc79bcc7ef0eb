// Session result cache
#include "spice/cache.h"

#include <openssl/evp.h>
#include <sqlite3.h>

#include <algorithm>
#include <cctype>
#include <filesystem>
#include <fstream>
#include <set>
#include <sstream>

#include "spice/output.h"

namespace fs = std::filesystem;

namespace cevtqa::spice {

namespace {

constexpr const char* kSchema = "1";

// Waits for another run's write, 10 ms apart
constexpr int kBusyRetries = 6000;

int waitForOtherRun(void*, int count) {
    if (count >= kBusyRetries) return 0;
    sqlite3_sleep(10);
    return 1;
}

std::string lower(std::string text) {
    std::transform(text.begin(), text.end(), text.begin(), [](unsigned char c) { return std::tolower(c); });
    return text;
}

std::vector<std::string> words(const std::string& line) {
    std::vector<std::string> result;
    std::istringstream stream(line);
    std::string word;
    while (stream >> word) {
        word.erase(std::remove(word.begin(), word.end(), '\''), word.end());
        word.erase(std::remove(word.begin(), word.end(), '"'), word.end());
        if (!word.empty()) result.push_back(word);
    }
    return result;
}

std::string readFile(const std::string& path) {
    std::ifstream in(path, std::ios::binary);
    if (!in) throw CacheError("cannot read " + path);
    std::ostringstream text;
    text << in.rdbuf();
    return text.str();
}

// Expand the variables that the kit's .spiceinit uses, as runSession sets them
std::string expand(std::string text, const kit::Kit& kit) {
    for (const auto& [name, value] : {std::pair<std::string, std::string>{"$PDK_ROOT", kit.pdkRoot}, {"$PDK", kit.pdk}}) {
        for (auto at = text.find(name); at != std::string::npos; at = text.find(name, at + value.size())) {
            // $PDK must not eat the start of $PDK_ROOT
            if (name == "$PDK" && text.compare(at, 9, "$PDK_ROOT") == 0) {
                at += 1;
                continue;
            }
            text.replace(at, name.size(), value);
        }
    }
    return text;
}

struct Setup {
    std::vector<std::string> sourcepath;
    std::vector<std::string> osdi;
};

Setup readSpiceinit(const kit::Kit& kit) {
    Setup setup;
    std::istringstream lines(readFile(kit.spiceinit));
    std::string line;
    while (std::getline(lines, line)) {
        auto tokens = words(expand(line, kit));
        if (tokens.empty() || tokens[0][0] == '*') continue;

        // Read the source path and the OSDI binaries
        std::string command = lower(tokens[0]);
        if ((command == "setcs" || command == "set") && tokens.size() > 1 && lower(tokens[1]) == "sourcepath") {
            for (std::size_t t = 2; t < tokens.size(); ++t)
                if (tokens[t] != "=" && tokens[t] != "(" && tokens[t] != ")" && tokens[t] != "$sourcepath")
                    setup.sourcepath.push_back(tokens[t]);
        } else if (command == "osdi" && tokens.size() == 2) {
            setup.osdi.push_back(tokens[1]);
        }
    }
    return setup;
}

// Find a file as ngspice does: absolute, beside the including file, then along the source path
std::string resolve(const std::string& name, const std::string& from, const Setup& setup) {
    fs::path path(name);
    if (path.is_absolute()) {
        if (fs::is_regular_file(path)) return path.lexically_normal().string();
    } else {
        std::vector<fs::path> folders;
        if (!from.empty()) folders.push_back(fs::path(from).parent_path());
        for (const auto& folder : setup.sourcepath) folders.emplace_back(folder);
        for (const auto& folder : folders)
            if (fs::is_regular_file(folder / path)) return (folder / path).lexically_normal().string();
    }
    throw CacheError("kit file " + name + (from.empty() ? "" : " (from " + from + ")") + " not found");
}

// Follow .lib and .include lines; section names a .lib block, empty reads the file outside its blocks
void follow(const std::string& text, const std::string& from, const std::string& section, const Setup& setup,
            std::set<std::pair<std::string, std::string>>& visited, std::set<std::string>& files) {
    std::istringstream lines(text);
    std::string line;
    std::string block;
    bool found = section.empty();
    while (std::getline(lines, line)) {
        auto tokens = words(line);
        if (tokens.empty()) continue;
        std::string command = lower(tokens[0]);

        // Track .lib blocks
        if (command == ".lib" && tokens.size() == 2) {
            block = lower(tokens[1]);
            if (block == lower(section)) found = true;
            continue;
        }
        if (command == ".endl") {
            block.clear();
            continue;
        }
        bool active = section.empty() ? block.empty() : block == lower(section);
        if (!active) continue;

        // Follow references
        std::string file, part;
        if (command == ".lib" && tokens.size() >= 3) {
            file = tokens[1];
            part = tokens[2];
        } else if ((command == ".include" || command == ".inc") && tokens.size() >= 2) {
            file = tokens[1];
        } else {
            continue;
        }
        std::string path = resolve(file, from, setup);
        files.insert(path);
        if (visited.insert({path, lower(part)}).second) follow(readFile(path), path, part, setup, visited, files);
    }
    if (!found) throw CacheError("section " + section + " not found in " + from);
}

void bindText(sqlite3_stmt* statement, int index, const std::string& text) {
    sqlite3_bind_text(statement, index, text.data(), static_cast<int>(text.size()), SQLITE_TRANSIENT);
}

std::string columnText(sqlite3_stmt* statement, int index) {
    const unsigned char* text = sqlite3_column_text(statement, index);
    return text ? std::string(reinterpret_cast<const char*>(text), sqlite3_column_bytes(statement, index)) : "";
}

}  // namespace

std::string sha256Hex(const std::string& data) {
    unsigned char digest[EVP_MAX_MD_SIZE];
    unsigned int size = 0;
    if (!EVP_Digest(data.data(), data.size(), digest, &size, EVP_sha256(), nullptr))
        throw CacheError("SHA-256 failed");
    static const char* hex = "0123456789abcdef";
    std::string text;
    for (unsigned int i = 0; i < size; ++i) {
        text += hex[digest[i] >> 4];
        text += hex[digest[i] & 15];
    }
    return text;
}

std::vector<std::string> reachedFiles(const kit::Kit& kit, const std::string& deck) {
    Setup setup = readSpiceinit(kit);
    std::set<std::string> files{fs::path(kit.spiceinit).lexically_normal().string()};
    for (const auto& osdi : setup.osdi) {
        if (!fs::is_regular_file(osdi)) throw CacheError("OSDI binary " + osdi + " not found");
        files.insert(fs::path(osdi).lexically_normal().string());
    }
    std::set<std::pair<std::string, std::string>> visited;
    follow(deck, "", "", setup, visited, files);
    return {files.begin(), files.end()};
}

ResultCache::ResultCache(const std::string& path, const kit::Kit& kit, const std::string& ngspiceVersion)
    : path_(path), kit_(kit), version_(ngspiceVersion) {
    if (version_.empty()) throw CacheError("no ngspice version line for the cache key of " + path);
    std::error_code error;
    bool fresh = !fs::exists(path, error) || fs::file_size(path, error) == 0;
    if (!fs::exists(path, error) && fs::path(path).has_parent_path())
        fs::create_directories(fs::path(path).parent_path());

    // Open or create; a run that finds the file locked waits for the other's write
    if (sqlite3_open_v2(path.c_str(), &database_, SQLITE_OPEN_READWRITE | SQLITE_OPEN_CREATE | SQLITE_OPEN_FULLMUTEX,
                        nullptr) != SQLITE_OK) {
        std::string message = database_ ? sqlite3_errmsg(database_) : "out of memory";
        sqlite3_close(database_);
        database_ = nullptr;
        throw CacheError("cache " + path + " can't be opened: " + message);
    }
    sqlite3_busy_handler(database_, waitForOtherRun, nullptr);

    // Create the tables under a write lock, only in a file that held nothing, so two runs on a new file agree
    auto fail = [&](int code, const std::string& message) {
        sqlite3_exec(database_, "ROLLBACK", nullptr, nullptr, nullptr);
        sqlite3_close(database_);
        database_ = nullptr;
        if (code == SQLITE_BUSY || code == SQLITE_LOCKED)
            throw CacheError("cache " + path + " is in use by another run; wait for it or give this run another --cache");
        throw CacheError("cache " + path + " can't be read (" + message +
                         "); it was left as it is: move it away or remove it to start afresh");
    };
    auto first = [](void* out, int, char** values, char**) {
        *static_cast<std::string*>(out) = values[0] ? values[0] : "";
        return 0;
    };
    int code = sqlite3_exec(database_, "BEGIN IMMEDIATE", nullptr, nullptr, nullptr);
    std::string tables;
    if (code == SQLITE_OK)
        code = sqlite3_exec(database_, "SELECT COUNT(*) FROM sqlite_master", first, &tables, nullptr);
    if (code == SQLITE_OK && tables == "0" && fresh)
        code = sqlite3_exec(database_,
                            "CREATE TABLE meta (name TEXT PRIMARY KEY, value TEXT NOT NULL);"
                            "CREATE TABLE sessions (key TEXT PRIMARY KEY, name TEXT NOT NULL, ok INTEGER NOT NULL,"
                            " message TEXT NOT NULL, output TEXT NOT NULL, seconds REAL NOT NULL,"
                            " points INTEGER NOT NULL);"
                            "INSERT INTO meta VALUES ('schema', '1');",
                            nullptr, nullptr, nullptr);
    if (code == SQLITE_OK) code = sqlite3_exec(database_, "COMMIT", nullptr, nullptr, nullptr);
    if (code != SQLITE_OK) fail(code, sqlite3_errmsg(database_));

    // Read the schema and check the pages
    std::string schema, integrity;
    code = sqlite3_exec(database_, "SELECT value FROM meta WHERE name = 'schema'", first, &schema, nullptr);
    if (code == SQLITE_OK) code = sqlite3_exec(database_, "PRAGMA quick_check", first, &integrity, nullptr);
    if (code != SQLITE_OK) fail(code, sqlite3_errmsg(database_));
    if (schema != kSchema) fail(code, "no cevtqa schema " + std::string(kSchema));
    if (integrity != "ok") fail(code, "integrity check says " + integrity);
}

ResultCache::~ResultCache() { sqlite3_close(database_); }

void ResultCache::check(int code, const std::string& what) {
    if (code != SQLITE_OK && code != SQLITE_DONE && code != SQLITE_ROW)
        throw CacheError("cache " + path_ + ": " + what + " failed: " + sqlite3_errmsg(database_));
}

std::string ResultCache::fileDigest(const std::string& file) {
    auto found = fileDigests_.find(file);
    if (found != fileDigests_.end()) return found->second;
    return fileDigests_[file] = sha256Hex(readFile(file));
}

std::string ResultCache::key(const Session& session) {
    // Digest the kit files once per set of deck references
    std::istringstream lines(session.deck);
    std::string line, references;
    while (std::getline(lines, line)) {
        auto tokens = words(line);
        if (!tokens.empty() && (lower(tokens[0]) == ".lib" || lower(tokens[0]) == ".include" || lower(tokens[0]) == ".inc"))
            references += line + "\n";
    }
    std::string reached;
    {
        std::lock_guard<std::mutex> lock(mutex_);
        auto found = reachDigests_.find(references);
        if (found == reachDigests_.end()) {
            std::string digest;
            for (const auto& file : reachedFiles(kit_, references))
                digest += fs::path(file).lexically_relative(kit_.pdkRoot).string() + " " + fileDigest(file) + "\n";
            found = reachDigests_.emplace(references, digest).first;
        }
        reached = found->second;
    }
    return sha256Hex("cevtqa session cache " + std::string(kSchema) + "\n" + version_ + "\n" + reached + "points " +
                     std::to_string(session.points) + "\n" + session.deck);
}

std::optional<SessionResult> ResultCache::find(const Session& session) {
    std::string sessionKey = key(session);
    std::lock_guard<std::mutex> lock(mutex_);
    sqlite3_stmt* statement = nullptr;
    check(sqlite3_prepare_v2(database_, "SELECT ok, message, output, seconds, points FROM sessions WHERE key = ?", -1,
                             &statement, nullptr),
          "lookup");
    bindText(statement, 1, sessionKey);
    int code = sqlite3_step(statement);
    if (code != SQLITE_ROW) {
        sqlite3_finalize(statement);
        check(code, "lookup");
        return std::nullopt;
    }
    SessionResult result;
    result.cached = true;
    result.ok = sqlite3_column_int(statement, 0) != 0;
    result.message = columnText(statement, 1);
    std::string output = columnText(statement, 2);
    result.seconds = sqlite3_column_double(statement, 3);
    result.output = output;
    int points = sqlite3_column_int(statement, 4);
    sqlite3_finalize(statement);

    // Parse the stored lines as the session's own
    if (points != session.points)
        throw CacheError("cache " + path_ + ": row " + sessionKey + " holds " + std::to_string(points) +
                         " points, session " + session.name + " wants " + std::to_string(session.points));
    if (result.ok) {
        try {
            result.points = parseOutput(output, session.points);
        } catch (const OutputError& error) {
            throw CacheError("cache " + path_ + ": row " + sessionKey + " of " + session.name + ": " + error.what());
        }
    }
    return result;
}

void ResultCache::store(const Session& session, const SessionResult& result) {
    // Keep only sessions that ran to their end and passed, so a retry of a dead session runs ngspice again
    if (!result.ok || result.environment || result.cached || result.log.empty()) return;
    std::string sessionKey = key(session);
    std::string output = keptOutput(readFile(result.log));
    std::lock_guard<std::mutex> lock(mutex_);
    sqlite3_stmt* statement = nullptr;
    check(sqlite3_prepare_v2(database_, "INSERT OR REPLACE INTO sessions VALUES (?, ?, ?, ?, ?, ?, ?)", -1, &statement,
                             nullptr),
          "store");
    bindText(statement, 1, sessionKey);
    bindText(statement, 2, session.name);
    sqlite3_bind_int(statement, 3, result.ok ? 1 : 0);
    bindText(statement, 4, result.message);
    bindText(statement, 5, output);
    sqlite3_bind_double(statement, 6, result.seconds);
    sqlite3_bind_int(statement, 7, session.points);
    int code = sqlite3_step(statement);
    sqlite3_finalize(statement);
    check(code, "store");
}

int ResultCache::rows() {
    std::lock_guard<std::mutex> lock(mutex_);
    int count = -1;
    auto first = [](void* out, int, char** values, char**) {
        *static_cast<int*>(out) = std::stoi(values[0]);
        return 0;
    };
    check(sqlite3_exec(database_, "SELECT COUNT(*) FROM sessions", first, &count, nullptr), "count");
    return count;
}

}  // namespace cevtqa::spice
