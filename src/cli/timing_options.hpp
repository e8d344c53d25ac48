// Options of the timing commands
#pragma once

#include <string>
#include <vector>

#include <CLI/CLI.hpp>

#include "kit/corner.hpp"
#include "timing/models.hpp"

namespace dewl::cli {

// What net and path both take
struct TimingOptions {
    std::string loadOutput;
    std::string corner = "tt";
    std::string library;
};

// Add --load-output, --corner and --lib, in that order
void addTimingOptions(CLI::App* command, TimingOptions& options, const std::string& loadOutputHelp);

// The --load-output capacitance (F), or 0 for `open` or when it is not given; anything but `open` or a capacitance that
// is not negative is an error
double loadOutputOf(const TimingOptions& options);

// How a load cell's output was read: "open" or "on 2.00 fF", marked when --load-output was not given
std::string outputText(double loadOutput, const TimingOptions& options);

// The folder of --lib, or build/lib/CORNER without it
std::string libraryFolder(const TimingOptions& options, const kit::Corner& corner);

// The models of the named drivers and loads in that folder
timing::Models loadModels(const TimingOptions& options, const kit::Corner& corner,
                          const std::vector<std::string>& drivers, const std::vector<std::string>& loads);

// Comma-separated entries of an option; an empty entry or list is an error naming `what`
std::vector<std::string> splitList(const std::string& text, const std::string& what);

// A value with `digits` decimals
std::string number(double value, int digits);

}  // namespace dewl::cli
