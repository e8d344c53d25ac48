// ngspice runs
#include "spice/ngspice.hpp"

#include <atomic>
#include <cstdio>
#include <cstdlib>
#include <exception>
#include <filesystem>
#include <mutex>
#include <regex>
#include <sstream>
#include <thread>

#include "util/error.hpp"
#include "util/files.hpp"

namespace dewl::spice {

namespace {

bool ngspiceOnPath() {
    static const bool found = std::system("command -v ngspice >/dev/null 2>&1") == 0;
    return found;
}

std::string shellQuote(const std::string& text) {
    std::string quoted = "'";
    for (char c : text) {
        if (c == '\'') quoted += "'\\''";
        else quoted += c;
    }
    return quoted + "'";
}

}  // namespace

std::string fillTemplate(const std::string& text, const std::map<std::string, std::string>& values,
                         const std::string& templateName) {
    std::string result;
    size_t position = 0;
    while (true) {
        size_t open = text.find("{{", position);
        if (open == std::string::npos) {
            result += text.substr(position);
            break;
        }
        size_t close = text.find("}}", open);
        if (close == std::string::npos) throw Error(templateName + ": unclosed field");
        result += text.substr(position, open - position);
        std::string key = text.substr(open + 2, close - open - 2);
        auto found = values.find(key);
        if (found == values.end()) throw Error(templateName + ": no value for field {{" + key + "}}");
        result += found->second;
        position = close + 2;
    }
    return result;
}

std::string templateFolder() {
    const char* override = std::getenv("DEWL_DECKS");
    if (override && *override) return override;

    // Prefer the decks beside the running binary, so a copied tree uses its own decks
    std::error_code code;
    std::filesystem::path executable = std::filesystem::read_symlink("/proc/self/exe", code);
    if (!code) {
        std::filesystem::path beside = executable.parent_path().parent_path() / "decks";
        if (std::filesystem::is_directory(beside, code)) return beside.string();
    }
    return std::string(DEWL_SOURCE_DIR) + "/decks";
}

std::string loadTemplate(const std::string& name) { return readFile(templateFolder() + "/" + name + ".sp"); }

RunOutput run(const std::string& folder, const std::string& deckName, const std::string& deckText) {
    if (!ngspiceOnPath()) throw Error("ngspice: not found on PATH");
    makeFolders(folder);
    RunOutput output;
    output.deckPath = folder + "/" + deckName + ".sp";
    std::string logPath = folder + "/" + deckName + ".log";
    writeFileAtomic(output.deckPath, deckText);

    // Run in the deck's folder so that each run keeps its own scratch files
    std::string command = "cd " + shellQuote(folder) + " && ngspice -b " + shellQuote(deckName + ".sp") + " > " +
                          shellQuote(deckName + ".log") + " 2>&1";
    int status = std::system(command.c_str());
    output.log = readFile(logPath);
    if (status != 0) throw Error(output.deckPath + ": ngspice failed (status " + std::to_string(status) + ")");

    // Reject error lines and measures that never triggered
    std::istringstream lines(output.log);
    std::string line;
    static const std::regex failure(R"((^|\s)(Error|error:|ERROR)|failed|out of interval|not found|no such vector)");
    while (std::getline(lines, line)) {
        if (std::regex_search(line, failure))
            throw Error(output.deckPath + ": ngspice reported '" + line + "'");
    }
    return output;
}

std::vector<std::vector<std::string>> records(const RunOutput& output, const std::string& tag) {
    std::vector<std::vector<std::string>> rows;
    std::istringstream lines(output.log);
    std::string line;
    while (std::getline(lines, line)) {
        std::istringstream words(line);
        std::string first;
        if (!(words >> first) || first != tag) continue;
        std::vector<std::string> row;
        std::string word;
        while (words >> word) row.push_back(word);
        rows.push_back(row);
    }
    return rows;
}

std::map<std::string, double> figures(const RunOutput& output) {
    std::map<std::string, double> values;
    static const std::regex figure(R"(^\s*([A-Za-z_][A-Za-z0-9_.]*)\s*=\s*([-+0-9.eE]+)(\s|$))");
    std::istringstream lines(output.log);
    std::string line;
    std::smatch match;
    while (std::getline(lines, line)) {
        if (std::regex_search(line, match, figure)) values[match[1]] = std::stod(match[2]);
    }
    return values;
}

void runAll(const std::vector<std::function<void()>>& jobs, int parallel) {
    if (parallel < 1) parallel = 1;
    std::atomic<size_t> next{0};
    std::mutex lock;
    std::exception_ptr first;
    auto worker = [&]() {
        while (true) {
            size_t index = next++;
            if (index >= jobs.size()) return;
            {
                std::lock_guard<std::mutex> guard(lock);
                if (first) return;
            }
            try {
                jobs[index]();
            } catch (...) {
                std::lock_guard<std::mutex> guard(lock);
                if (!first) first = std::current_exception();
            }
        }
    };
    std::vector<std::thread> threads;
    int count = std::min<int>(parallel, static_cast<int>(jobs.size()));
    for (int i = 0; i < count; ++i) threads.emplace_back(worker);
    for (auto& thread : threads) thread.join();
    if (first) std::rethrow_exception(first);
}

std::string number(double value) {
    char text[64];
    std::snprintf(text, sizeof text, "%.10g", value);
    return text;
}

std::string exact(double value) {
    char text[64];
    for (int digits = 1; digits <= 17; ++digits) {
        std::snprintf(text, sizeof text, "%.*g", digits, value);
        if (std::strtod(text, nullptr) == value) break;
    }
    return text;
}

}  // namespace dewl::spice
