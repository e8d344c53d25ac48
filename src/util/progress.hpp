// Progress of long runs
#pragma once

#include <chrono>
#include <condition_variable>
#include <map>
#include <mutex>
#include <ostream>
#include <string>
#include <thread>

namespace dewl {

// One line per step on the terminal stream, with the count done, the total when known and the time so far. On a
// terminal the line is refreshed in place; elsewhere, as in a CI log, a line is printed at most every `interval`
// seconds. Detail lines go to the log stream alone, and every finished step goes to both.
class Progress {
public:
    Progress(std::ostream& terminal, bool refresh, std::ostream* log = nullptr, double interval = 10.0);
    ~Progress();
    Progress(const Progress&) = delete;
    Progress& operator=(const Progress&) = delete;

    // Start a step; a total of 0 means it is not known beforehand
    void begin(const std::string& label, size_t total, const std::string& unit);

    // Count finished items; safe from any thread
    void add(size_t count);

    // Count the lines of a running deck's log that start with `tag`, until unwatch. With `marksStart` each tagged
    // line opens an item, so the last one is still running.
    void watch(const std::string& logPath, const std::string& tag, bool marksStart);
    void unwatch(const std::string& logPath);

    // Print the step's last line, with `extra` after the count when given
    void end(const std::string& extra = "");

    // A line for the terminal and the log, and a line for the log alone
    void say(const std::string& line);
    void note(const std::string& line);

    // The line of a step as it is printed
    static std::string stepLine(const std::string& label, size_t done, size_t total, const std::string& unit,
                                double seconds, bool finished, const std::string& extra = "");

    // Whether a stream of this process is a terminal (1 for stdout)
    static bool isTerminal(int descriptor);

private:
    struct Watch {
        std::string tag;
        bool marksStart = false;
    };

    void tick();
    void show(bool finished, const std::string& extra);
    void clearLine();
    size_t watchedCount();
    double elapsed() const;

    std::ostream& terminal_;
    bool refresh_;
    std::ostream* log_;
    double interval_;

    std::mutex lock_;
    std::condition_variable wake_;
    std::thread ticker_;
    bool stopping_ = false;
    bool open_ = false;
    size_t shownWidth_ = 0;

    std::string label_;
    std::string unit_;
    size_t total_ = 0;
    size_t done_ = 0;
    std::map<std::string, Watch> watches_;
    std::chrono::steady_clock::time_point started_;
    std::chrono::steady_clock::time_point lastShown_;
};

}  // namespace dewl
