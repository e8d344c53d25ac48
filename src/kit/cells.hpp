// lpflow cell catalogue
#pragma once

#include <map>
#include <mutex>
#include <string>
#include <utility>
#include <vector>

namespace dewl::kit {

// A power or ground pin, as Liberty's pg_pin
struct PowerPin {
    std::string name;
    std::string type;     // primary_power, primary_ground, backup_power, nwell, pwell
    bool high = true;     // tied to the supply (true) or to ground
};

// A timing arc from an input to the output, with the other inputs held at its side state
struct Arc {
    std::string relatedPin;
    std::string pin;
    bool inverting = false;                 // negative_unate
    std::map<std::string, int> sideState;   // other inputs and their levels
};

// A cell as dewl characterises it
struct Cell {
    std::string name;
    std::vector<std::string> inputs;
    std::string output;
    std::string function;                   // Liberty syntax
    std::vector<PowerPin> powerPins;
    std::string relatedPower;               // related_power_pin of the output
    std::map<std::string, std::string> pinPower;   // related_power_pin of every signal pin
    std::vector<Arc> arcs;
};

// The cells of one kit Liberty. The file is indexed on first use, and each cell is read from its own group when it
// is first asked for and kept.
class Catalogue {
public:
    explicit Catalogue(std::string path) : path_(std::move(path)) {}

    // A name the file lacks is an unknown cell, a cell of another family is refused with the reason, and a garbled
    // file or group is an error naming the file and the cell
    const Cell& cell(const std::string& name);

private:
    void index();
    Cell read(const std::string& name, std::pair<size_t, size_t> group) const;

    std::string path_;
    std::mutex mutex_;
    bool indexed_ = false;
    std::string failure_;
    std::string text_;
    std::map<std::string, std::pair<size_t, size_t>> groups_;
    std::map<std::string, Cell> cells_;
};

// Why dewl does not characterise a cell of this name, or nothing for a name of the catalogue's families
std::string refusal(const std::string& name);

// A cell of the kit's own Liberty
const Cell& cell(const std::string& name);

// Whether one cell stands before another in the libraries dewl writes
bool listedBefore(const std::string& first, const std::string& second);

// Evaluate the cell's function for a set of input levels
int evaluate(const Cell& cell, const std::map<std::string, int>& inputs);

}  // namespace dewl::kit
