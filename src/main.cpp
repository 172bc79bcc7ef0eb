// cevtqa command line
#include <exception>
#include <iostream>
#include <sstream>
#include <stdexcept>
#include <string>
#include <thread>
#include <vector>

#include "char/corner.h"
#include "kit/kit.h"
#include "liberty/header.h"
#include "liberty/tree.h"

namespace {

struct UsageError : std::runtime_error {
    using std::runtime_error::runtime_error;
};

const char* kUsage =
    "usage: cevtqa characterise --corner CORNER --cells CELL[,CELL...] [-j N] [--lib-root DIR]\n"
    "                           [--run-root DIR] [--points-per-session N] [--most-transients N]\n"
    "                           [--pdk NAME] [--liberty FILE] [--cache FILE | --no-cache]\n"
    "       cevtqa header --corner CORNER [--liberty FILE] [--pdk NAME]\n";

std::vector<std::string> split(const std::string& text) {
    std::vector<std::string> items;
    std::stringstream stream(text);
    std::string item;
    while (std::getline(stream, item, ','))
        if (!item.empty()) items.push_back(item);
    return items;
}

int positive(const std::string& text, const std::string& option) {
    std::size_t used = 0;
    int value = 0;
    try {
        value = std::stoi(text, &used);
    } catch (const std::exception&) {
        used = 0;
    }
    if (used != text.size() || value < 1) throw UsageError(option + " needs a positive whole number");
    return value;
}

}  // namespace

int main(int argc, char** argv) {
    std::vector<std::string> args(argv + 1, argv + argc);
    if (args.empty()) {
        std::cerr << kUsage;
        return 2;
    }

    // Keep the command line
    std::string commandLine = "cevtqa";
    for (const auto& arg : args) commandLine += " " + arg;

    try {
        cevtqa::characterise::Options options;
        options.commandLine = commandLine;
        options.cache = "build/cache.sqlite";
        options.workers = static_cast<int>(std::max(1u, std::thread::hardware_concurrency()));
        std::string command = args[0];

        // Parse the options
        for (std::size_t i = 1; i < args.size(); ++i) {
            const std::string& arg = args[i];
            auto value = [&]() -> std::string {
                if (i + 1 >= args.size()) throw UsageError(arg + " needs a value");
                return args[++i];
            };
            if (arg == "--corner") options.corner = value();
            else if (arg == "--cells") options.cells = split(value());
            else if (arg == "-j") options.workers = positive(value(), "-j");
            else if (arg == "--lib-root") options.libRoot = value();
            else if (arg == "--run-root") options.runRoot = value();
            else if (arg == "--points-per-session") options.pointsPerSession = positive(value(), arg);
            else if (arg == "--most-transients") options.mostTransients = positive(value(), arg);
            else if (arg == "--pdk") options.pdk = value();
            else if (arg == "--liberty") options.shippedLiberty = value();
            else if (arg == "--cache") options.cache = value();
            else if (arg == "--no-cache") options.cache.clear();
            else throw UsageError("unknown option " + arg);
        }
        if (options.corner.empty()) throw UsageError("--corner is required");

        // Check a header only
        if (command == "header") {
            auto kit = cevtqa::kit::openKitFromEnvironment(options.pdk);
            std::string path = options.shippedLiberty.empty() ? kit.shippedLiberty(options.corner) : options.shippedLiberty;
            auto header = cevtqa::liberty::readHeader(cevtqa::liberty::parseFile(path), path);
            cevtqa::liberty::checkCorner(header, options.corner);
            std::cout << "cevtqa: " << path << ": corner " << options.corner << " agrees ("
                      << header.operating.voltage << " V, " << header.operating.temperature << " C)" << std::endl;
            return 0;
        }

        // Characterise the corner
        if (command == "characterise") {
            if (options.cells.empty()) throw UsageError("--cells is required");
            return cevtqa::characterise::characteriseCorner(options);
        }
        throw UsageError("unknown command " + command);
    } catch (const UsageError& error) {
        std::cerr << "cevtqa: " << error.what() << "\n" << kUsage;
        return 2;
    } catch (const std::exception& error) {
        std::cerr << "cevtqa: error: " << error.what() << std::endl;
        return 1;
    }
}
