// Subcircuit reader
#include "kit/netlist.hpp"

#include <algorithm>
#include <cctype>
#include <sstream>

#include "util/error.hpp"
#include "util/text.hpp"
#include "util/files.hpp"

namespace dewl::kit {

namespace {

std::string lower(std::string text) {
    for (char& c : text) c = static_cast<char>(std::tolower(static_cast<unsigned char>(c)));
    return text;
}

}  // namespace

Subcircuit readSubcircuit(const std::string& path, const std::string& cellName) {
    std::string text = readFile(path);

    // Join continuation lines
    std::vector<std::string> lines;
    std::istringstream stream(text);
    std::string line;
    while (std::getline(stream, line)) {
        if (!line.empty() && line.back() == '\r') line.pop_back();
        size_t first = line.find_first_not_of(" \t");
        if (first != std::string::npos && line[first] == '+' && !lines.empty()) {
            lines.back() += " " + line.substr(first + 1);
            continue;
        }
        lines.push_back(line);
    }

    // Find the definition, names compared without case as SPICE does
    Subcircuit subcircuit;
    bool inside = false;
    std::ostringstream body;
    for (const std::string& joined : lines) {
        auto list = splitWords(joined);
        if (list.empty()) {
            if (inside) body << "\n";
            continue;
        }
        std::string head = lower(list[0]);
        if (!inside) {
            if (head == ".subckt") {
                if (list.size() < 2) throw Error(path + ": .subckt with no name");
                if (lower(list[1]) != lower(cellName)) continue;
                subcircuit.name = list[1];
                for (size_t i = 2; i < list.size(); ++i) {
                    if (list[i].find('=') != std::string::npos || lower(list[i]) == "params:") break;
                    subcircuit.ports.push_back(list[i]);
                }
                if (subcircuit.ports.empty()) throw Error(path + ": " + cellName + " has no ports");
                inside = true;
            }
            continue;
        }
        if (head == ".ends") {
            subcircuit.body = body.str();
            std::ostringstream whole;
            whole << ".subckt " << subcircuit.name;
            for (const auto& port : subcircuit.ports) whole << " " << port;
            whole << "\n" << subcircuit.body << ".ends " << subcircuit.name << "\n";
            subcircuit.text = whole.str();
            return subcircuit;
        }
        if (head == ".subckt") throw Error(path + ": " + cellName + " holds a nested .subckt");
        if (head == ".end") break;
        body << joined << "\n";
    }
    if (!inside) throw Error(path + ": no .subckt " + cellName);
    throw Error(path + ": .subckt " + cellName + " has no .ends");
}

}  // namespace dewl::kit
