// Scratch files for bench tests
#pragma once

#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <string>

#include <unistd.h>

namespace dewl::test {

// A path in a folder of this test process's own, because ctest runs the cases of a file at once and one case
// rewriting the netlist that another reads left it empty for a moment
inline std::string processScratch(const std::string& prefix, const std::string& name) {
    std::string folder =
        (std::filesystem::temp_directory_path() / (prefix + "_" + std::to_string(getpid()))).string();
    std::filesystem::create_directories(folder);
    return folder + "/" + name;
}

inline std::string writeProcessScratch(const std::string& prefix, const std::string& name, const std::string& text) {
    std::string path = processScratch(prefix, name);
    std::ofstream(path) << text;
    return path;
}

// Set the signoff variables to readable scratch files
inline void setBenchEnvironment(const std::string& prefix) {
    std::string header =
        writeProcessScratch(prefix, "header.spice", ".lib \"models.lib\" tt\n.temp 25\n.param vdd=1.8\n");
    std::string netlist = writeProcessScratch(prefix, "cells.spice", ".subckt cell A Y\n.ends cell\n");
    setenv("SIGNOFF_DIR", processScratch(prefix, "run").c_str(), 1);
    setenv("SIGNOFF_HEADER", header.c_str(), 1);
    setenv("SIGNOFF_NETLIST", netlist.c_str(), 1);
    setenv("SIGNOFF_CORNER", "tt", 1);
}

}  // namespace dewl::test
