// lpflow cell catalogue
#include "kit/cells.hpp"

#include <algorithm>
#include <cctype>
#include <regex>
#include <set>
#include <tuple>

#include "kit/corner.hpp"
#include "kit/function.hpp"
#include "util/error.hpp"
#include "util/files.hpp"

namespace dewl::kit {

namespace {

const std::string lpflowPrefix = "sky130_fd_sc_hd__lpflow_";
constexpr size_t maxInputs = 8;

struct Family {
    std::string stem;
    std::string refusal;
};

// Catalogued families first, in the cell order of the libraries dewl writes. Keep isobufsrc, inputiso and
// clkinvkapwr in this order, because the sample library was written in it before the catalogue was read from the kit.
const std::vector<Family>& families() {
    static const std::string levelShifter =
        "a level shifter's input relates to a second supply (VPWRIN or LOWLVPWR), which dewl's decks do not drive";
    static const std::vector<Family> list = {
        {"isobufsrc", ""},
        {"isobufsrckapwr", ""},
        {"inputiso0n", ""},
        {"inputiso0p", ""},
        {"inputiso1n", ""},
        {"inputiso1p", ""},
        {"clkbufkapwr", ""},
        {"clkinvkapwr", ""},
        {"bleeder", "a bleeder has no output pin to time"},
        {"decapkapwr", "a decap has no signal pins"},
        {"inputisolatch", "a latch's output holds a stored state, not a function of its inputs"},
        {"lsbuf_lh_hl_isowell_tap", levelShifter},
        {"lsbuf_lh_isowell", levelShifter},
        {"lsbuf_lh_isowell_tap", levelShifter},
    };
    return list;
}

// Family and drive of an lpflow name such as ..._lpflow_isobufsrc_16; an empty stem for any other name
std::pair<std::string, int> splitName(const std::string& name) {
    if (name.compare(0, lpflowPrefix.size(), lpflowPrefix) != 0) return {"", 0};
    std::string rest = name.substr(lpflowPrefix.size());
    size_t underscore = rest.rfind('_');
    if (underscore == std::string::npos || underscore == 0 || underscore + 1 == rest.size() ||
        rest.size() - underscore > 4)
        return {"", 0};
    std::string drive = rest.substr(underscore + 1);
    if (!std::all_of(drive.begin(), drive.end(), [](char c) { return std::isdigit(static_cast<unsigned char>(c)); }))
        return {"", 0};
    return {rest.substr(0, underscore), std::stoi(drive)};
}

std::string familyNames() {
    std::string text;
    std::vector<std::string> names;
    for (const Family& family : families())
        if (family.refusal.empty()) names.push_back(family.stem);
    for (size_t i = 0; i < names.size(); ++i)
        text += (i == 0 ? "" : i + 1 == names.size() ? " and " : ", ") + names[i];
    return text;
}

size_t lineOf(const std::string& text, size_t at) {
    return 1 + std::count(text.begin(), text.begin() + std::min(at, text.size()), '\n');
}

// The text of a statement head without its comments
std::string headOf(const std::string& text, size_t begin, size_t end) {
    std::string head;
    for (size_t at = begin; at < end; ++at) {
        if (text.compare(at, 2, "/*") == 0) {
            size_t close = text.find("*/", at + 2);
            at = close == std::string::npos || close >= end ? end : close + 1;
            continue;
        }
        head += text[at];
    }
    return head;
}

// Where a statement's first word begins, past blanks and comments
size_t headStart(const std::string& text, size_t at) {
    while (at < text.size()) {
        if (std::isspace(static_cast<unsigned char>(text[at]))) {
            ++at;
        } else if (text.compare(at, 2, "/*") == 0) {
            size_t close = text.find("*/", at + 2);
            if (close == std::string::npos) return text.size();
            at = close + 2;
        } else {
            break;
        }
    }
    return at;
}

// Offsets of every cell group of a Liberty file, found by one pass over its braces, strings and comments
std::map<std::string, std::pair<size_t, size_t>> indexCells(const std::string& text) {
    static const std::regex cellHead(R"re(^\s*cell\s*\(\s*"?([A-Za-z0-9_]+)"?\s*\)\s*$)re");
    static const std::regex anyCell(R"(^\s*cell\s*\()");
    static const std::regex libraryHead(R"(^\s*library\s*\(.*\)\s*$)");
    std::map<std::string, std::pair<size_t, size_t>> groups;
    int depth = 0;
    bool sawLibrary = false;
    size_t statement = 0;
    std::string open;
    size_t openAt = 0;
    auto fail = [&](size_t at, const std::string& what) {
        throw Error("line " + std::to_string(lineOf(text, at)) + ": " + what +
                    (open.empty() ? "" : " in the group of cell " + open));
    };
    for (size_t at = 0; at < text.size(); ++at) {
        char c = text[at];
        if (c == '"') {
            size_t close = text.find('"', at + 1);
            if (close == std::string::npos) fail(at, "a string is not closed");
            at = close;
        } else if (c == '/' && at + 1 < text.size() && text[at + 1] == '*') {
            size_t close = text.find("*/", at + 2);
            if (close == std::string::npos) fail(at, "a comment is not closed");
            at = close + 1;
        } else if (c == '{') {
            std::string head = depth <= 1 ? headOf(text, statement, at) : std::string();
            if (depth == 0) {
                if (sawLibrary || !std::regex_match(head, libraryHead)) fail(at, "expected one library group");
                sawLibrary = true;
            } else if (depth == 1) {
                std::smatch match;
                if (std::regex_search(head, anyCell)) {
                    if (!std::regex_match(head, match, cellHead)) fail(at, "a cell group without one name");
                    if (groups.count(match[1])) fail(at, "cell " + std::string(match[1]) + " stands twice");
                    open = match[1];
                    openAt = headStart(text, statement);
                }
            }
            ++depth;
            statement = at + 1;
        } else if (c == '}') {
            if (depth == 0) fail(at, "a '}' closes no group");
            if (--depth == 1 && !open.empty()) {
                groups[open] = {openAt, at + 1};
                open.clear();
            }
            statement = at + 1;
        } else if (c == ';') {
            statement = at + 1;
        }
    }
    if (depth > 0) fail(text.size(), open.empty() ? "the file ends inside the library group" : "the file ends");
    if (!sawLibrary) fail(text.size(), "no library group");
    return groups;
}

// A Liberty group with its simple attributes; complex attributes are passed over
struct Group {
    std::string name;
    std::vector<std::string> arguments;
    std::map<std::string, std::string> simple;
    std::vector<Group> groups;
};

// Reads one group between two offsets of the file's text
class GroupReader {
public:
    GroupReader(const std::string& text, size_t begin, size_t end, std::string where)
        : text_(text), at_(begin), end_(end), where_(std::move(where)) {}

    Group read() {
        Group group;
        group.name = word();
        group.arguments = arguments();
        expect('{');
        body(group);
        skipSpace();
        if (at_ != end_) fail("text after the group");
        return group;
    }

private:
    const std::string& text_;
    size_t at_;
    size_t end_;
    std::string where_;

    [[noreturn]] void fail(const std::string& what) const {
        throw Error(where_ + " (line " + std::to_string(lineOf(text_, at_)) + "): " + what);
    }

    void skipSpace() {
        while (at_ < end_) {
            char c = text_[at_];
            if (std::isspace(static_cast<unsigned char>(c))) {
                ++at_;
            } else if (c == '\\' && at_ + 1 < end_ && (text_[at_ + 1] == '\n' || text_[at_ + 1] == '\r')) {
                at_ += 2;
            } else if (text_.compare(at_, 2, "/*") == 0) {
                size_t close = text_.find("*/", at_ + 2);
                if (close == std::string::npos || close >= end_) fail("a comment is not closed");
                at_ = close + 2;
            } else {
                return;
            }
        }
    }

    void expect(char c) {
        skipSpace();
        if (at_ >= end_ || text_[at_] != c) fail(std::string("expected '") + c + "'");
        ++at_;
    }

    std::string word() {
        skipSpace();
        size_t start = at_;
        while (at_ < end_ && (std::isalnum(static_cast<unsigned char>(text_[at_])) || text_[at_] == '_')) ++at_;
        if (start == at_) fail("expected a name");
        return text_.substr(start, at_ - start);
    }

    std::string value() {
        skipSpace();
        if (at_ < end_ && text_[at_] == '"') {
            size_t close = text_.find('"', at_ + 1);
            if (close == std::string::npos || close >= end_) fail("a string is not closed");
            std::string quoted = text_.substr(at_ + 1, close - at_ - 1);
            at_ = close + 1;
            return quoted;
        }
        static const std::string stops = ";,)}\n";
        size_t start = at_;
        while (at_ < end_ && stops.find(text_[at_]) == std::string::npos) ++at_;
        std::string plain = text_.substr(start, at_ - start);
        while (!plain.empty() && std::isspace(static_cast<unsigned char>(plain.back()))) plain.pop_back();
        if (plain.empty()) fail("expected a value");
        return plain;
    }

    std::vector<std::string> arguments() {
        expect('(');
        std::vector<std::string> list;
        skipSpace();
        if (at_ < end_ && text_[at_] == ')') {
            ++at_;
            return list;
        }
        while (true) {
            list.push_back(value());
            skipSpace();
            if (at_ < end_ && text_[at_] == ',') {
                ++at_;
            } else if (at_ < end_ && text_[at_] == ')') {
                ++at_;
                return list;
            } else {
                fail("expected ',' or ')'");
            }
        }
    }

    void body(Group& group) {
        while (true) {
            skipSpace();
            if (at_ >= end_) fail("group " + group.name + " is not closed");
            if (text_[at_] == '}') {
                ++at_;
                skipSpace();
                if (at_ < end_ && text_[at_] == ';') ++at_;
                return;
            }
            std::string name = word();
            skipSpace();
            if (at_ < end_ && text_[at_] == ':') {
                ++at_;
                group.simple[name] = value();
                expect(';');
            } else if (at_ < end_ && text_[at_] == '(') {
                std::vector<std::string> list = arguments();
                skipSpace();
                if (at_ < end_ && text_[at_] == '{') {
                    ++at_;
                    Group child;
                    child.name = name;
                    child.arguments = list;
                    body(child);
                    group.groups.push_back(std::move(child));
                } else {
                    expect(';');
                }
            } else {
                fail("expected ':' or '(' after " + name);
            }
        }
    }
};

bool isSupply(const std::string& type) {
    return type == "primary_power" || type == "backup_power" || type == "nwell";
}

bool isGround(const std::string& type) { return type == "primary_ground" || type == "pwell"; }

}  // namespace

std::string refusal(const std::string& name) {
    auto [stem, drive] = splitName(name);
    if (stem.empty()) return "it is not an lpflow cell of the " + familyNames() + " families";
    for (const Family& family : families())
        if (family.stem == stem) return family.refusal;
    return "its family " + stem + " is none of " + familyNames();
}

bool listedBefore(const std::string& first, const std::string& second) {
    auto rank = [](const std::string& name) {
        auto [stem, drive] = splitName(name);
        size_t family = 0;
        while (family < families().size() && families()[family].stem != stem) ++family;
        return std::make_tuple(family, drive, name);
    };
    return rank(first) < rank(second);
}

const Cell& Catalogue::cell(const std::string& name) {
    std::lock_guard<std::mutex> lock(mutex_);
    auto kept = cells_.find(name);
    if (kept != cells_.end()) return kept->second;
    if (!indexed_) index();
    if (!failure_.empty()) throw Error(path_ + ": cannot read cell " + name + ": " + failure_);
    auto group = groups_.find(name);
    if (group == groups_.end()) throw Error("cell: unknown cell '" + name + "', which " + path_ + " does not hold");
    std::string reason = refusal(name);
    if (!reason.empty()) throw Error("cell: dewl does not characterise " + name + ", because " + reason);
    return cells_.emplace(name, read(name, group->second)).first->second;
}

void Catalogue::index() {
    indexed_ = true;
    try {
        text_ = readFile(path_);
    } catch (const Error&) {
        failure_ = "the file cannot be read";
        return;
    }
    try {
        groups_ = indexCells(text_);
    } catch (const Error& error) {
        failure_ = error.what();
        text_.clear();
    }
}

Cell Catalogue::read(const std::string& name, std::pair<size_t, size_t> range) const {
    std::string where = path_ + ": cell " + name;
    auto fail = [&](const std::string& what) { throw Error(where + ": " + what); };
    Group group = GroupReader(text_, range.first, range.second, where).read();
    Cell cell;
    cell.name = name;

    // Take the power and ground pins by type
    std::map<std::string, std::string> types;
    for (const Group& part : group.groups) {
        if (part.name != "pg_pin") continue;
        if (part.arguments.size() != 1) fail("a pg_pin group without one name");
        const std::string& pin = part.arguments[0];
        auto type = part.simple.find("pg_type");
        if (type == part.simple.end()) fail("pg_pin " + pin + " has no pg_type");
        if (!isSupply(type->second) && !isGround(type->second))
            fail("pg_pin " + pin + " has pg_type " + type->second + ", which is neither a supply nor a ground");
        if (!types.emplace(pin, type->second).second) fail("pg_pin " + pin + " stands twice");
        cell.powerPins.push_back({pin, type->second, isSupply(type->second)});
    }

    // Take the signal pins with their supplies
    std::vector<std::string> outputs;
    std::set<std::string> seen;
    for (const Group& part : group.groups) {
        if (part.name != "pin") continue;
        if (part.arguments.size() != 1) fail("a pin group without one name");
        const std::string& pin = part.arguments[0];
        if (!seen.insert(pin).second) fail("pin " + pin + " stands twice");
        auto attribute = [&](const std::string& key) {
            auto found = part.simple.find(key);
            if (found == part.simple.end()) fail("pin " + pin + " has no " + key);
            return found->second;
        };
        std::string direction = attribute("direction");
        if (direction == "input") cell.inputs.push_back(pin);
        else if (direction == "output") outputs.push_back(pin);
        else fail("pin " + pin + " has direction " + direction + ", and dewl times inputs and outputs only");
        std::string power = attribute("related_power_pin");
        std::string ground = attribute("related_ground_pin");
        if (!types.count(power))
            fail("pin " + pin + " relates to power pin " + power + ", which is not a pg_pin of the cell");
        if (types.at(power) != "primary_power" && types.at(power) != "backup_power")
            fail("pin " + pin + " relates to power pin " + power + " of pg_type " + types.at(power));
        if (!types.count(ground))
            fail("pin " + pin + " relates to ground pin " + ground + ", which is not a pg_pin of the cell");
        if (types.at(ground) != "primary_ground")
            fail("pin " + pin + " relates to ground pin " + ground + " of pg_type " + types.at(ground));
        cell.pinPower[pin] = power;
        if (direction == "output") {
            auto function = part.simple.find("function");
            if (function == part.simple.end()) fail("output pin " + pin + " has no function");
            cell.function = function->second;
        }
    }
    if (outputs.size() != 1)
        fail("has " + std::to_string(outputs.size()) + " output pins, and dewl times cells of one");
    if (cell.inputs.empty()) fail("has no input pins");
    if (cell.inputs.size() > maxInputs)
        fail("has " + std::to_string(cell.inputs.size()) + " inputs, more than the " + std::to_string(maxInputs) +
             " whose states dewl enumerates");
    cell.output = outputs.front();
    cell.relatedPower = cell.pinPower.at(cell.output);

    // Read the function over the inputs
    std::string functionWhere = "output pin " + cell.output + ": ";
    auto function = [&]() {
        try {
            return Function(cell.function);
        } catch (const Error& error) {
            throw Error(where + ": " + functionWhere + error.what());
        }
    }();
    for (const std::string& pin : function.pins())
        if (std::find(cell.inputs.begin(), cell.inputs.end(), pin) == cell.inputs.end())
            fail(functionWhere + "function " + cell.function + " names " + pin + ", which is not an input pin");

    // One arc per input, held at the lowest-numbered side state that lets the output follow it
    size_t count = cell.inputs.size();
    for (size_t i = 0; i < count; ++i) {
        bool follows = false, opposes = false;
        std::map<std::string, int> side;
        for (unsigned bits = 0; bits < (1u << count); ++bits) {
            if (bits >> i & 1u) continue;
            std::map<std::string, int> state;
            for (size_t k = 0; k < count; ++k) state[cell.inputs[k]] = bits >> k & 1u;
            bool low = function.evaluate(state);
            state[cell.inputs[i]] = 1;
            bool high = function.evaluate(state);
            if (low == high) continue;
            if (!follows && !opposes) {
                side = state;
                side.erase(cell.inputs[i]);
            }
            (high ? follows : opposes) = true;
        }
        if (!follows && !opposes)
            fail(functionWhere + "input " + cell.inputs[i] + " never changes function " + cell.function);
        if (follows && opposes)
            fail(functionWhere + "function " + cell.function + " is not unate in " + cell.inputs[i] +
                 ", and dewl times unate arcs only");
        cell.arcs.push_back({cell.inputs[i], cell.output, opposes, side});
    }
    return cell;
}

const Cell& cell(const std::string& name) {
    // Read pins and functions at tt for every corner, since the kit's corners agree on them
    static Catalogue catalogue(kitLibertyPath(corner("tt")));
    return catalogue.cell(name);
}

int evaluate(const Cell& cell, const std::map<std::string, int>& inputs) {
    try {
        return Function(cell.function).evaluate(inputs) ? 1 : 0;
    } catch (const Error& error) {
        throw Error(cell.name + ": " + error.what());
    }
}

}  // namespace dewl::kit
