// Progress line tests
#include <chrono>
#include <filesystem>
#include <iostream>
#include <sstream>
#include <thread>

#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_string.hpp>

#include "util/files.hpp"
#include "util/progress.hpp"

using Catch::Matchers::ContainsSubstring;
using dewl::Progress;

namespace {

size_t countOf(const std::string& text, const std::string& part) {
    size_t count = 0;
    for (size_t at = text.find(part); at != std::string::npos; at = text.find(part, at + 1)) ++count;
    return count;
}

std::string scratch(const std::string& name) {
    std::string folder = (std::filesystem::temp_directory_path() / "dewl_test_progress").string();
    dewl::makeFolders(folder);
    return folder + "/" + name;
}

}  // namespace

TEST_CASE("a step line gives the count, the total while running and the time", "[progress]") {
    std::cout << "progress: step lines\n";
    CHECK(Progress::stepLine("char: grids", 605, 1210, "points", 48.4, false) ==
          "char: grids, 605 of 1210 points, 48 s");
    CHECK(Progress::stepLine("char: grids", 1210, 1210, "points", 96.34, true) == "char: grids, 1210 points, 96.3 s");
    CHECK(Progress::stepLine("char: round 1", 84, 0, "points", 20.0, false) == "char: round 1, 84 points, 20 s");
    CHECK(Progress::stepLine("char: round 1", 1, 0, "points", 20.0, false) == "char: round 1, 1 point, 20 s");
    CHECK(Progress::stepLine("char: limits", 1, 8, "bisection runs", 2.0, false) ==
          "char: limits, 1 of 8 bisection runs, 2 s");
    CHECK(Progress::stepLine("fit: fit nets", 10, 10, "runs", 1.0, true, "in 2 processes") ==
          "fit: fit nets, 10 runs, in 2 processes, 1.0 s");

    // A count past the total while running is shown at the total
    CHECK(Progress::stepLine("char: grids", 1300, 1210, "points", 1.0, false) ==
          "char: grids, 1210 of 1210 points, 1 s");
}

TEST_CASE("outside a terminal a step prints one line at the end and one every interval", "[progress]") {
    std::cout << "progress: lines outside a terminal\n";
    std::ostringstream terminal, log;
    {
        Progress progress(terminal, false, &log, 1.0);
        progress.begin("char: quick", 3, "points");
        progress.add(3);
        progress.end();
    }
    CHECK(terminal.str() == log.str());
    CHECK(countOf(terminal.str(), "\n") == 1);
    CHECK(terminal.str().find('\r') == std::string::npos);

    // A step longer than the interval prints lines in between, never one per point
    terminal.str("");
    {
        Progress progress(terminal, false, nullptr, 1.0);
        progress.begin("char: slow", 1000, "points");
        for (int i = 0; i < 25; ++i) {
            progress.add(40);
            std::this_thread::sleep_for(std::chrono::milliseconds(100));
        }
        progress.end();
    }
    size_t lines = countOf(terminal.str(), "\n");
    INFO(terminal.str());
    CHECK(lines >= 2);
    CHECK(lines <= 4);
    CHECK_THAT(terminal.str(), ContainsSubstring(" of 1000 points"));
    CHECK(terminal.str().find('\r') == std::string::npos);
}

TEST_CASE("on a terminal a step refreshes its line and ends it with a newline", "[progress]") {
    std::cout << "progress: refreshed line\n";
    std::ostringstream terminal, log;
    {
        Progress progress(terminal, true, &log);
        progress.begin("char: refreshed", 10, "points");
        progress.add(4);
        std::this_thread::sleep_for(std::chrono::milliseconds(1300));
        progress.add(6);
        progress.end();
        progress.say("char: done");
    }
    std::string text = terminal.str();
    INFO(text);
    CHECK(countOf(text, "\n") == 2);
    CHECK_THAT(text, ContainsSubstring("\rchar: refreshed, 4 of 10 points"));
    CHECK_THAT(text, ContainsSubstring("\rchar: refreshed, 10 points"));
    CHECK(log.str().find('\r') == std::string::npos);
    CHECK(countOf(log.str(), "\n") == 2);

    // A step left open by an error ends its line, so the message starts on a line of its own
    terminal.str("");
    log.str("");
    {
        Progress progress(terminal, true, &log);
        progress.begin("char: broken", 10, "points");
        std::this_thread::sleep_for(std::chrono::milliseconds(700));
    }
    CHECK(terminal.str().back() == '\n');
    CHECK_THAT(log.str(), ContainsSubstring("char: broken, stopped after"));
}

TEST_CASE("notes go to the log alone", "[progress]") {
    std::cout << "progress: notes\n";
    std::ostringstream terminal, log;
    {
        Progress progress(terminal, false, &log);
        progress.note("char: detail");
        progress.note("char: two\nchar: lines\n");
        progress.note("");
        progress.say("char: summary");
    }
    CHECK(terminal.str() == "char: summary\n");
    CHECK(log.str() == "char: detail\nchar: two\nchar: lines\nchar: summary\n");
}

TEST_CASE("a watched log counts its tagged lines while the deck runs", "[progress]") {
    std::cout << "progress: watched deck logs\n";
    std::string started = scratch("started.log");
    std::string finished = scratch("finished.log");
    dewl::writeFileAtomic(started, "POINT 0 0\nx = 1\nPOINT 1 0\nPOINTS 2\nPOINT 2 0\n");
    dewl::writeFileAtomic(finished, "LIMIT 1 2 3\nLIMIT 4 5 6\nnot LIMIT\n");
    std::ostringstream terminal;
    {
        Progress progress(terminal, false, nullptr, 1.0);
        progress.begin("char: watched", 100, "points");
        progress.add(10);
        progress.watch(started, "POINT", true);
        progress.watch(finished, "LIMIT", false);
        progress.watch(scratch("absent.log"), "POINT", true);
        std::this_thread::sleep_for(std::chrono::milliseconds(1600));

        // Ten added, two of three started points done, two finished runs
        CHECK_THAT(terminal.str(), ContainsSubstring("char: watched, 14 of 100 points"));
        progress.unwatch(started);
        progress.unwatch(finished);
        progress.end();
    }
    CHECK_THAT(terminal.str(), ContainsSubstring("char: watched, 10 points"));
}
