// ngspice sessions and the worker pool
#include "spice/session.h"

#include <algorithm>
#include <atomic>
#include <chrono>
#include <cstdio>
#include <filesystem>
#include <fstream>
#include <iostream>
#include <mutex>
#include <optional>
#include <sstream>
#include <sys/wait.h>
#include <thread>
#include <fcntl.h>
#include <unistd.h>

#include "spice/cache.h"

namespace fs = std::filesystem;

namespace cevtqa::spice {

namespace {

std::string readText(const fs::path& path) {
    std::ifstream in(path);
    std::ostringstream text;
    text << in.rdbuf();
    return text.str();
}

void writeText(const fs::path& path, const std::string& text) {
    std::ofstream out(path);
    out << text;
    if (!out) throw std::runtime_error("cannot write " + path.string());
}

}  // namespace

SessionResult runSession(const kit::Kit& kit, const std::string& runFolder, const Session& session) {
    SessionResult result;
    auto start = std::chrono::steady_clock::now();
    fs::create_directories(runFolder);

    // Place the deck and the kit's set-up beside it
    fs::path folder(runFolder);
    writeText(folder / "session.sp", session.deck);
    fs::copy_file(kit.spiceinit, folder / ".spiceinit", fs::copy_options::overwrite_existing);
    fs::remove(folder / "session.log");

    // Build the environment before fork, because only async-signal-safe calls may follow it in a threaded program
    std::vector<std::string> environment;
    for (char** entry = environ; *entry; ++entry) {
        std::string text(*entry);
        if (text.rfind("OMP_NUM_THREADS=", 0) == 0 || text.rfind("PDK_ROOT=", 0) == 0 || text.rfind("PDK=", 0) == 0)
            continue;
        environment.push_back(text);
    }
    environment.push_back("OMP_NUM_THREADS=1");
    environment.push_back("PDK_ROOT=" + kit.pdkRoot);
    environment.push_back("PDK=" + kit.pdk);
    std::vector<char*> envp;
    for (auto& text : environment) envp.push_back(text.data());
    envp.push_back(nullptr);
    char program[] = "ngspice";
    char batch[] = "-b";
    char deck[] = "session.sp";
    char* argv[] = {program, batch, deck, nullptr};
    const char* folderText = runFolder.c_str();

    // Run ngspice with one thread
    pid_t child = fork();
    if (child < 0) {
        result.message = "cannot start ngspice";
        return result;
    }
    if (child == 0) {
        // Redirect with file descriptors only: stdio would flush the parent's copied buffers into the log
        if (chdir(folderText) != 0) _exit(126);
        int log = open("session.log", O_WRONLY | O_CREAT | O_TRUNC, 0644);
        int input = open("/dev/null", O_RDONLY);
        if (log < 0 || input < 0 || dup2(log, STDOUT_FILENO) < 0 || dup2(log, STDERR_FILENO) < 0 ||
            dup2(input, STDIN_FILENO) < 0)
            _exit(126);
        execvpe(program, argv, envp.data());
        _exit(127);
    }
    int status = 0;
    while (waitpid(child, &status, 0) < 0) {
        if (errno != EINTR) break;
    }
    result.seconds = std::chrono::duration<double>(std::chrono::steady_clock::now() - start).count();

    result.log = (folder / "session.log").string();
    std::string log = readText(folder / "session.log");
    if (WIFSIGNALED(status)) {
        result.environment = true;
        result.message = "ngspice was killed by signal " + std::to_string(WTERMSIG(status)) + " in " + runFolder;
        return result;
    }
    if (log.find("\ncevtqa ready") == std::string::npos && log.rfind("cevtqa ready", 0) != 0) {
        result.environment = true;
        result.message = "ngspice stopped before its models and netlist loaded in " + runFolder + "/session.log";
        return result;
    }
    if (!WIFEXITED(status) || WEXITSTATUS(status) != 0) {
        result.message = "ngspice exited with status " + std::to_string(WIFEXITED(status) ? WEXITSTATUS(status) : -1) +
                         " in " + runFolder;
        return result;
    }

    // Parse the point lines
    try {
        result.points = parseOutput(log, session.points);
        result.ok = true;
    } catch (const OutputError& error) {
        result.message = std::string(error.what()) + " in " + runFolder + "/session.log";
    }
    return result;
}

std::vector<SessionResult> runSessions(const kit::Kit& kit, const std::string& runRoot,
                                       const std::vector<Session>& sessions, int workers, ResultCache* cache,
                                       const std::string& label) {
    std::vector<SessionResult> results(sessions.size());
    if (workers < 1) workers = 1;

    // Replay stored sessions
    std::vector<std::size_t> missing;
    for (std::size_t index = 0; index < sessions.size(); ++index) {
        auto stored = cache ? cache->find(sessions[index]) : std::nullopt;
        if (stored)
            results[index] = std::move(*stored);
        else
            missing.push_back(index);
    }
    std::size_t cached = sessions.size() - missing.size();
    std::mutex progressMutex;
    std::size_t done = cached;
    std::size_t every = std::max<std::size_t>(1, sessions.size() / 10);
    auto progress = [&]() {
        std::cout << "cevtqa: " << label << ": " << done << " of " << sessions.size() << " sessions done (" << cached
                  << " cached)" << std::endl;
    };
    progress();

    // Run the rest, storing each as it ends
    std::atomic<std::size_t> next{0};
    std::string storeError;
    auto work = [&](int worker) {
        char name[16];
        std::snprintf(name, sizeof name, "w%02d", worker);
        std::string folder = (fs::path(runRoot) / name).string();
        for (std::size_t slot = next++; slot < missing.size(); slot = next++) {
            std::size_t index = missing[slot];
            try {
                results[index] = runSession(kit, folder, sessions[index]);
            } catch (const std::exception& error) {
                results[index].ok = false;
                results[index].message = error.what();
            }
            std::lock_guard<std::mutex> lock(progressMutex);
            try {
                if (cache) cache->store(sessions[index], results[index]);
            } catch (const std::exception& error) {
                if (storeError.empty()) storeError = error.what();
            }
            if (++done % every == 0 || done == sessions.size()) progress();
        }
    };

    std::vector<std::thread> threads;
    int count = std::min<int>(workers, static_cast<int>(missing.size()));
    for (int worker = 0; worker < count; ++worker) threads.emplace_back(work, worker);
    for (auto& thread : threads) thread.join();
    if (!storeError.empty()) throw CacheError(storeError);
    return results;
}

std::string ngspiceVersion() {
    FILE* pipe = popen("ngspice -v 2>&1", "r");
    if (!pipe) return {};
    char buffer[512];
    std::string line;
    while (std::fgets(buffer, sizeof buffer, pipe)) {
        std::string text(buffer);
        if (text.find("ngspice") != std::string::npos) {
            while (!text.empty() && (text.back() == '\n' || text.back() == '\r')) text.pop_back();
            line = text;
            break;
        }
    }
    pclose(pipe);
    return line;
}

}  // namespace cevtqa::spice
