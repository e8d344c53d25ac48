// Progress of long runs
#include "util/progress.hpp"
#include "util/units.hpp"

#include <cstdio>
#include <fstream>
#include <sstream>
#include <unistd.h>

namespace dewl {

namespace {

size_t taggedLines(const std::string& path, const std::string& tag) {
    std::ifstream in(path);
    if (!in) return 0;
    size_t count = 0;
    std::string line;
    while (std::getline(in, line))
        if (line.compare(0, tag.size(), tag) == 0 && (line.size() == tag.size() || line[tag.size()] == ' ')) ++count;
    return count;
}

}  // namespace

Progress::Progress(std::ostream& terminal, bool refresh, std::ostream* log, double interval)
    : terminal_(terminal), refresh_(refresh), log_(log), interval_(interval) {
    started_ = lastShown_ = std::chrono::steady_clock::now();
    ticker_ = std::thread([this]() { tick(); });
}

Progress::~Progress() {
    {
        std::lock_guard<std::mutex> guard(lock_);
        stopping_ = true;
        if (open_) terminal_ << "\n" << std::flush;
        open_ = false;
        if (!label_.empty() && log_)
            *log_ << label_ << ", stopped after " << fixed(elapsed(), 1) << " s\n";
    }
    wake_.notify_all();
    ticker_.join();
}

std::string Progress::stepLine(const std::string& label, size_t done, size_t total, const std::string& unit,
                               double seconds, bool finished, const std::string& extra) {
    std::ostringstream line;
    line << label << ", ";
    bool single = false;
    if (total > 0 && !finished) {
        line << std::min(done, total) << " of " << total;
    } else {
        line << done;
        single = done == 1 && !unit.empty() && unit.back() == 's';
    }
    line << " " << (single ? unit.substr(0, unit.size() - 1) : unit);
    if (!extra.empty()) line << ", " << extra;
    line << ", " << (finished ? fixed(seconds, 1) : fixed(seconds, 0)) << " s";
    return line.str();
}

bool Progress::isTerminal(int descriptor) { return ::isatty(descriptor) == 1; }

void Progress::begin(const std::string& label, size_t total, const std::string& unit) {
    std::lock_guard<std::mutex> guard(lock_);
    label_ = label;
    unit_ = unit;
    total_ = total;
    done_ = 0;
    watches_.clear();
    started_ = lastShown_ = std::chrono::steady_clock::now();
}

void Progress::add(size_t count) {
    std::lock_guard<std::mutex> guard(lock_);
    done_ += count;
}

void Progress::watch(const std::string& logPath, const std::string& tag, bool marksStart) {
    std::lock_guard<std::mutex> guard(lock_);
    watches_[logPath] = Watch{tag, marksStart};
}

void Progress::unwatch(const std::string& logPath) {
    std::lock_guard<std::mutex> guard(lock_);
    watches_.erase(logPath);
}

void Progress::end(const std::string& extra) {
    std::lock_guard<std::mutex> guard(lock_);
    show(true, extra);
    label_.clear();
    watches_.clear();
}

void Progress::say(const std::string& line) {
    std::lock_guard<std::mutex> guard(lock_);
    clearLine();
    terminal_ << line << "\n" << std::flush;
    if (log_) *log_ << line << "\n";
}

void Progress::note(const std::string& line) {
    if (line.empty()) return;
    std::lock_guard<std::mutex> guard(lock_);
    if (log_) *log_ << line << (line.back() == '\n' ? "" : "\n");
}

void Progress::tick() {
    std::unique_lock<std::mutex> guard(lock_);
    while (!stopping_) {
        wake_.wait_for(guard, std::chrono::milliseconds(refresh_ ? 500 : 1000));
        if (stopping_ || label_.empty()) continue;
        double since = std::chrono::duration<double>(std::chrono::steady_clock::now() - lastShown_).count();
        if (!refresh_ && since < interval_) continue;
        show(false, "");
    }
}

// Read the watched logs; called with the lock held
size_t Progress::watchedCount() {
    size_t count = 0;
    for (const auto& [path, watch] : watches_) {
        size_t lines = taggedLines(path, watch.tag);
        count += watch.marksStart && lines > 0 ? lines - 1 : lines;
    }
    return count;
}

double Progress::elapsed() const {
    return std::chrono::duration<double>(std::chrono::steady_clock::now() - started_).count();
}

void Progress::clearLine() {
    if (!open_) return;
    terminal_ << "\r" << std::string(shownWidth_, ' ') << "\r" << std::flush;
    open_ = false;
    shownWidth_ = 0;
}

void Progress::show(bool finished, const std::string& extra) {
    size_t done = done_ + (finished ? 0 : watchedCount());
    std::string line = stepLine(label_, done, total_, unit_, elapsed(), finished, extra);
    lastShown_ = std::chrono::steady_clock::now();
    if (refresh_) {
        std::string padding = line.size() < shownWidth_ ? std::string(shownWidth_ - line.size(), ' ') : "";
        terminal_ << "\r" << line << padding;
        if (finished) {
            terminal_ << "\n";
            open_ = false;
            shownWidth_ = 0;
        } else {
            open_ = true;
            shownWidth_ = line.size();
        }
        terminal_ << std::flush;
    } else {
        terminal_ << line << "\n" << std::flush;
    }
    if (finished && log_) *log_ << line << "\n";
}

}  // namespace dewl
