// Options of the timing commands
#include "cli/timing_options.hpp"

#include <cmath>
#include <cstdio>
#include <sstream>

#include "util/error.hpp"
#include "util/units.hpp"

namespace dewl::cli {

void addTimingOptions(CLI::App* command, TimingOptions& options, const std::string& loadOutputHelp) {
    command->add_option("--load-output", options.loadOutput, loadOutputHelp);
    command->add_option("--corner", options.corner, "corner");
    command->add_option("--lib", options.library, "folder of dewl's Liberty and driver models (build/lib/CORNER)");
}

double loadOutputOf(const TimingOptions& options) {
    if (options.loadOutput.empty() || options.loadOutput == "open") return 0.0;
    double loadOutput = -1.0;
    try {
        loadOutput = parseCapacitance(options.loadOutput);
    } catch (const Error&) {
    }
    if (!(loadOutput >= 0.0) || !std::isfinite(loadOutput))
        throw Error("load-output: '" + options.loadOutput + "' must be open or a capacitance that is not negative");
    return loadOutput;
}

std::string outputText(double loadOutput, const TimingOptions& options) {
    std::string text = loadOutput == 0.0 ? "open" : "on " + number(loadOutput * 1e15, 2) + " fF";
    return options.loadOutput.empty() ? text + " (the receiver tables' smallest load)" : text;
}

std::string libraryFolder(const TimingOptions& options, const kit::Corner& corner) {
    return options.library.empty() ? "build/lib/" + corner.name : options.library;
}

timing::Models loadModels(const TimingOptions& options, const kit::Corner& corner,
                          const std::vector<std::string>& drivers, const std::vector<std::string>& loads) {
    return timing::Models::load(libraryFolder(options, corner), corner.name, drivers, loads);
}

std::vector<std::string> splitList(const std::string& text, const std::string& what) {
    std::vector<std::string> items;
    std::stringstream stream(text);
    std::string item;
    while (std::getline(stream, item, ',')) {
        if (item.empty()) throw Error(what + ": empty entry in '" + text + "'");
        items.push_back(item);
    }
    if (items.empty()) throw Error(what + ": no entries");
    return items;
}

std::string number(double value, int digits) {
    char text[64];
    std::snprintf(text, sizeof text, "%.*f", digits, value);
    return text;
}

}  // namespace dewl::cli
