// Shaped receiver files
#include "views/receivers.hpp"

#include <cmath>
#include <nlohmann/json.hpp>

#include "util/error.hpp"
#include "util/files.hpp"

namespace dewl::views {

namespace {

using nlohmann::json;

const char* formatName = "dewl receiver shapes";
const int formatVersion = 1;

json shapedJson(const model::ReceiverTable& table) {
    return {{"ramp_split", table.rampSplit},       {"shape_split", table.shapeSplit},
            {"slews", table.shapedSlews},          {"loads", table.shapedLoads},
            {"first", table.shapedFirst},          {"second", table.shapedSecond}};
}

std::vector<double> numbers(const json& value, const std::string& what) {
    if (!value.is_array()) throw Error(what + " is not a list");
    std::vector<double> result;
    for (const json& item : value) {
        if (!item.is_number()) throw Error(what + " holds a value that is not a number");
        result.push_back(item.get<double>());
    }
    return result;
}

model::Grid grid(const json& value, const std::string& what) {
    if (!value.is_array()) throw Error(what + " is not a list of rows");
    model::Grid result;
    for (const json& row : value) result.push_back(numbers(row, what));
    return result;
}

double number(const json& value, const std::string& what) {
    if (!value.is_number()) throw Error(what + " is not a number");
    return value.get<double>();
}

model::ReceiverTable shapedTable(const json& value, const std::string& what) {
    model::ReceiverTable table;
    table.rampSplit = number(value.at("ramp_split"), what + " ramp_split");
    table.shapeSplit = number(value.at("shape_split"), what + " shape_split");
    table.shapedSlews = numbers(value.at("slews"), what + " slews");
    table.shapedLoads = numbers(value.at("loads"), what + " loads");
    table.shapedFirst = grid(value.at("first"), what + " first");
    table.shapedSecond = grid(value.at("second"), what + " second");
    if (table.shapeSplit == 0.0) {
        if (!table.shapedSlews.empty() || !table.shapedLoads.empty() || !table.shapedFirst.empty() ||
            !table.shapedSecond.empty())
            throw Error(what + ": a shaped table without its split");
        return table;
    }

    // Check the shaped part alone, on axes of its own
    model::ReceiverTable alone = table;
    alone.slews = table.shapedSlews;
    alone.loads = table.shapedLoads;
    alone.first = table.shapedFirst;
    alone.second = table.shapedSecond;
    model::checkReceiver(alone, what);
    return table;
}

}  // namespace

std::string receiverFilePath(const std::string& folder, const std::string& cell) {
    return folder + "/receivers/" + cell + ".json";
}

std::string receiverText(const ReceiverShapes& shapes) {
    json root;
    root["format"] = formatName;
    root["version"] = formatVersion;
    root["corner"] = shapes.corner;
    root["cell"] = shapes.cell;
    root["units"] = {{"time", "s"}, {"capacitance", "F"}};
    json pins = json::object();
    for (const auto& [pin, tables] : shapes.pins)
        pins[pin] = {{"rise", shapedJson(tables.first)}, {"fall", shapedJson(tables.second)}};
    root["pins"] = pins;
    return root.dump(1) + "\n";
}

ReceiverShapes readReceiverShapes(const std::string& path) {
    std::string text = readFile(path);
    ReceiverShapes shapes;
    try {
        json root = json::parse(text);
        if (root.at("format") != formatName) throw Error("not a dewl receiver file");
        if (root.at("version") != formatVersion) throw Error("a receiver file of another version; characterise again");
        shapes.corner = root.at("corner").get<std::string>();
        shapes.cell = root.at("cell").get<std::string>();
        for (const auto& [pin, edges] : root.at("pins").items())
            shapes.pins[pin] = {shapedTable(edges.at("rise"), pin + " rise"), shapedTable(edges.at("fall"), pin + " fall")};
    } catch (const json::exception& error) {
        throw Error(path + ": " + error.what());
    } catch (const Error& error) {
        throw Error(path + ": " + error.what());
    }
    if (shapes.pins.empty()) throw Error(path + ": no pins");
    return shapes;
}

void addShape(model::ReceiverTable& table, const model::ReceiverTable& shaped, const std::string& what) {
    auto near = [](double a, double b) { return std::fabs(a - b) <= 1e-6 * std::max(std::fabs(a), std::fabs(b)); };
    table.rampSplit = shaped.rampSplit;
    if (shaped.shapeSplit == 0.0) {
        model::checkReceiver(table, what);
        return;
    }
    if (table.slews.empty() || !near(shaped.shapedSlews.front(), table.slews.front()) ||
        !near(shaped.shapedSlews.back(), table.slews.back()) || !near(shaped.shapedLoads.front(), table.loads.front()) ||
        !near(shaped.shapedLoads.back(), table.loads.back()))
        throw Error(what + ": the receiver file's shaped axes do not span the Liberty's receiver_capacitance");
    table.shapeSplit = shaped.shapeSplit;
    table.shapedSlews = shaped.shapedSlews;
    table.shapedLoads = shaped.shapedLoads;
    table.shapedFirst = shaped.shapedFirst;
    table.shapedSecond = shaped.shapedSecond;

    // Give the ends the Liberty's own values, which it rounds to its printed digits
    table.shapedSlews.front() = table.slews.front();
    table.shapedSlews.back() = table.slews.back();
    table.shapedLoads.front() = table.loads.front();
    table.shapedLoads.back() = table.loads.back();
    model::checkReceiver(table, what);
}

}  // namespace dewl::views
