// ngspice runs
#pragma once

#include <functional>
#include <map>
#include <string>
#include <vector>

namespace dewl::spice {

// Fill {{name}} fields of a deck template; a field with no value is an error naming it
std::string fillTemplate(const std::string& text, const std::map<std::string, std::string>& values,
                         const std::string& templateName);

// Folder of the deck templates: $DEWL_DECKS, else decks/ beside the binary's build folder, else the source tree's
std::string templateFolder();

// Read NAME.sp from the template folder
std::string loadTemplate(const std::string& name);

// Output of one batch run
struct RunOutput {
    std::string deckPath;
    std::string log;
};

// Run `ngspice -b` on a deck written into its own folder. A missing ngspice, a non-zero exit, an
// error line or a failed measure is an error that names the deck.
RunOutput run(const std::string& folder, const std::string& deckName, const std::string& deckText);

// Lines of the log that start with TAG, split on white space, without the tag
std::vector<std::vector<std::string>> records(const RunOutput& output, const std::string& tag);

// "name = value" figures printed by meas, print or echo
std::map<std::string, double> figures(const RunOutput& output);

// Run jobs on up to `parallel` threads; the first error is rethrown after all have stopped
void runAll(const std::vector<std::function<void()>>& jobs, int parallel);

// Number a double for a deck, with full precision
std::string number(double value);

// The shortest number that reads back as the same double. Times and values that a deck once computed from its
// parameters take it, since rounding a source's breakpoint moves the run's time steps.
std::string exact(double value);

}  // namespace dewl::spice
