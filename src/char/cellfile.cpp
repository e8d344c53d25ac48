// Cell model files
#include "char/cellfile.hpp"

#include <cmath>
#include <nlohmann/json.hpp>

#include "util/error.hpp"
#include "util/files.hpp"

namespace dewl::characterise {

namespace {

using nlohmann::json;

const char* formatName = "dewl cell model";
const int formatVersion = 3;

std::string edgeName(bool rising) { return rising ? "rise" : "fall"; }

json receiverJson(const ReceiverTable& table) {
    return {{"slews", table.slews},
            {"loads", table.loads},
            {"first", table.first},
            {"second", table.second},
            {"ramp_split", table.rampSplit},
            {"shape_split", table.shapeSplit},
            {"shaped_slews", table.shapedSlews},
            {"shaped_loads", table.shapedLoads},
            {"shaped_first", table.shapedFirst},
            {"shaped_second", table.shapedSecond}};
}

// Reading helpers; each names the field it failed on
struct Reader {
    std::string what;

    [[noreturn]] void fail(const std::string& message) const { throw Error(what + ": " + message); }

    double number(const json& value, const std::string& field) const {
        if (!value.is_number()) fail(field + " is not a number");
        double result = value.get<double>();
        if (!std::isfinite(result)) fail(field + " is not finite");
        return result;
    }

    std::vector<double> list(const json& value, const std::string& field) const {
        if (!value.is_array()) fail(field + " is not a list");
        std::vector<double> result;
        for (const json& item : value) result.push_back(number(item, field));
        return result;
    }

    Grid grid(const json& value, size_t rows, size_t columns, const std::string& field) const {
        if (!value.is_array() || value.size() != rows)
            fail(field + " must hold " + std::to_string(rows) + " rows");
        Grid result;
        for (const json& row : value) {
            result.push_back(list(row, field));
            if (result.back().size() != columns) fail(field + " must hold " + std::to_string(columns) + " columns");
        }
        return result;
    }

    std::vector<double> axis(const json& value, const std::string& field) const {
        std::vector<double> result = list(value, field);
        if (result.empty()) fail(field + " is empty");
        for (size_t i = 1; i < result.size(); ++i)
            if (!(result[i] > result[i - 1])) fail(field + " does not ascend");
        return result;
    }

    bool edge(const json& value, const std::string& field) const {
        std::string text = value.get<std::string>();
        if (text == "rise") return true;
        if (text == "fall") return false;
        fail(field + " '" + text + "' is neither rise nor fall");
    }

    ReceiverTable receiver(const json& value, const std::string& field) const {
        ReceiverTable table;
        table.slews = axis(value.at("slews"), field + " slews");
        table.loads = axis(value.at("loads"), field + " loads");
        table.first = grid(value.at("first"), table.slews.size(), table.loads.size(), field + " first");
        table.second = grid(value.at("second"), table.slews.size(), table.loads.size(), field + " second");
        table.rampSplit = number(value.at("ramp_split"), field + " ramp_split");
        table.shapeSplit = number(value.at("shape_split"), field + " shape_split");
        if (table.shapeSplit != 0.0) {
            table.shapedSlews = axis(value.at("shaped_slews"), field + " shaped_slews");
            table.shapedLoads = axis(value.at("shaped_loads"), field + " shaped_loads");
            table.shapedFirst = grid(value.at("shaped_first"), table.shapedSlews.size(), table.shapedLoads.size(),
                                     field + " shaped_first");
            table.shapedSecond = grid(value.at("shaped_second"), table.shapedSlews.size(), table.shapedLoads.size(),
                                      field + " shaped_second");
        }
        model::checkReceiver(table, what + " " + field);
        return table;
    }
};

}  // namespace

std::string cellJson(const CellRecord& record) {
    const CellModel& model = record.model;
    json root;
    root["format"] = formatName;
    root["version"] = formatVersion;
    root["cell"] = model.name;
    root["corner"] = record.corner;
    root["vdd"] = record.vdd;
    root["temperature"] = record.temperature;
    root["units"] = {{"time", "s"},      {"capacitance", "F"}, {"energy", "J"},
                     {"charge", "C"},    {"power", "W"},       {"area", "um2"}};
    root["area"] = model.area;
    root["max_capacitance"] = model.maxCapacitance;
    root["max_transition"] = model.maxTransition;

    json pins = json::array();
    for (const auto& [name, pin] : model.pins)
        pins.push_back({{"pin", name},
                        {"rise_capacitance", pin.rise},
                        {"fall_capacitance", pin.fall},
                        {"receiver_rise", receiverJson(pin.receiverRise)},
                        {"receiver_fall", receiverJson(pin.receiverFall)}});
    root["pins"] = pins;

    json leakage = json::array();
    for (const LeakageState& state : model.leakage)
        leakage.push_back({{"inputs", state.inputs}, {"power", state.power}});
    root["leakage"] = leakage;

    json edges = json::array();
    for (const EdgeTables& edge : model.edges) {
        edges.push_back({{"related_pin", edge.relatedPin},
                         {"pin", edge.pin},
                         {"input_edge", edgeName(edge.inputRising)},
                         {"output_edge", edgeName(edge.outputRising)},
                         {"slews", edge.slews},
                         {"loads", edge.loads},
                         {"delay", edge.delay},
                         {"transition", edge.transition},
                         {"energy", edge.energy},
                         {"input_charge", edge.inputCharge},
                         {"crossings", edge.crossings}});
        if (!edge.shapes.empty()) {
            edges.back()["input_shape_tails"] = edge.shapes;
            edges.back()["shaped_slews"] = edge.shapedSlews;
            edges.back()["shaped_loads"] = edge.shapedLoads;
            edges.back()["shaped_crossings"] = edge.shapedCrossings;
        }
        if (edge.startShare > 0.0) {
            edges.back()["start_share"] = edge.startShare;
            edges.back()["start_slews"] = edge.startSlews;
            edges.back()["start_loads"] = edge.startLoads;
            edges.back()["start_releases"] = edge.startReleases;
            edges.back()["persistence"] = edge.persistence;
        }
    }
    root["edges"] = edges;

    json misses = json::array();
    for (const RemainingMiss& miss : record.misses)
        misses.push_back({{"arc", miss.arc},
                          {"table", miss.table},
                          {"interval", miss.interval},
                          {"predicted", miss.predicted},
                          {"tolerance", miss.tolerance}});
    root["remaining_misses"] = misses;
    return root.dump(1) + "\n";
}

CellRecord parseCellJson(const std::string& text, const std::string& what) {
    Reader read{what};
    CellRecord record;
    try {
        json root = json::parse(text);
        if (!root.is_object() || root.value("format", "") != formatName)
            read.fail("not a dewl cell model file");
        if (root.at("version").get<int>() != formatVersion)
            read.fail("written in format version " + std::to_string(root.at("version").get<int>()) + ", not " +
                      std::to_string(formatVersion));
        const json& units = root.at("units");
        if (units.at("time") != "s" || units.at("capacitance") != "F" || units.at("energy") != "J" ||
            units.at("charge") != "C" || units.at("power") != "W" || units.at("area") != "um2")
            read.fail("units must be s, F, J, C, W and um2");

        CellModel& model = record.model;
        model.name = root.at("cell").get<std::string>();
        if (model.name.empty()) read.fail("no cell name");
        record.corner = root.at("corner").get<std::string>();
        record.vdd = read.number(root.at("vdd"), "vdd");
        record.temperature = read.number(root.at("temperature"), "temperature");
        model.area = read.number(root.at("area"), "area");
        model.maxCapacitance = read.number(root.at("max_capacitance"), "max_capacitance");
        model.maxTransition = read.number(root.at("max_transition"), "max_transition");
        if (!(model.area > 0.0) || !(model.maxCapacitance > 0.0) || !(model.maxTransition > 0.0))
            read.fail("area, max_capacitance and max_transition must be positive");

        for (const json& entry : root.at("pins")) {
            std::string name = entry.at("pin").get<std::string>();
            if (model.pins.count(name)) read.fail("pin " + name + " is given twice");
            PinCapacitance& pin = model.pins[name];
            pin.rise = read.number(entry.at("rise_capacitance"), name + " rise_capacitance");
            pin.fall = read.number(entry.at("fall_capacitance"), name + " fall_capacitance");
            pin.receiverRise = read.receiver(entry.at("receiver_rise"), name + " receiver_rise");
            pin.receiverFall = read.receiver(entry.at("receiver_fall"), name + " receiver_fall");
        }
        if (model.pins.empty()) read.fail("no pins");

        for (const json& entry : root.at("leakage")) {
            LeakageState state;
            state.inputs = entry.at("inputs").get<std::map<std::string, int>>();
            state.power = read.number(entry.at("power"), "leakage power");
            model.leakage.push_back(state);
        }
        if (model.leakage.empty()) read.fail("no leakage states");

        size_t levels = waveformLevels().size();
        for (const json& entry : root.at("edges")) {
            EdgeTables edge;
            edge.relatedPin = entry.at("related_pin").get<std::string>();
            edge.pin = entry.at("pin").get<std::string>();
            std::string name = edge.relatedPin + " " + entry.at("input_edge").get<std::string>();
            edge.inputRising = read.edge(entry.at("input_edge"), name + " input_edge");
            edge.outputRising = read.edge(entry.at("output_edge"), name + " output_edge");
            edge.slews = read.axis(entry.at("slews"), name + " slews");
            edge.loads = read.axis(entry.at("loads"), name + " loads");
            size_t rows = edge.slews.size(), columns = edge.loads.size();
            edge.delay = read.grid(entry.at("delay"), rows, columns, name + " delay");
            edge.transition = read.grid(entry.at("transition"), rows, columns, name + " transition");
            edge.energy = read.grid(entry.at("energy"), rows, columns, name + " energy");
            edge.inputCharge = read.grid(entry.at("input_charge"), rows, columns, name + " input_charge");
            auto crossingGrid = [&](const json& crossings, const std::string& field, size_t gridRows,
                                    size_t gridColumns) {
                std::vector<std::vector<std::vector<double>>> result;
                if (!crossings.is_array() || crossings.size() != gridRows)
                    read.fail(field + " must hold " + std::to_string(gridRows) + " rows");
                for (const json& row : crossings) {
                    if (!row.is_array() || row.size() != gridColumns)
                        read.fail(field + " must hold " + std::to_string(gridColumns) + " columns");
                    result.emplace_back();
                    for (const json& point : row) {
                        result.back().push_back(read.list(point, field));
                        if (result.back().back().size() != levels)
                            read.fail(field + " must hold " + std::to_string(levels) + " levels a point");
                    }
                }
                return result;
            };
            edge.crossings = crossingGrid(entry.at("crossings"), name + " crossings", rows, columns);
            if (entry.contains("input_shape_tails") != entry.contains("shaped_crossings"))
                read.fail(name + " input_shape_tails and shaped_crossings come together");
            if (entry.contains("input_shape_tails")) {
                edge.shapes = read.list(entry.at("input_shape_tails"), name + " input_shape_tails");
                edge.shapedSlews = read.axis(entry.at("shaped_slews"), name + " shaped_slews");
                edge.shapedLoads = read.axis(entry.at("shaped_loads"), name + " shaped_loads");
                const json& shaped = entry.at("shaped_crossings");
                if (!shaped.is_array() || shaped.size() != edge.shapes.size())
                    read.fail(name + " shaped_crossings must hold one grid per input shape");
                for (const json& grid : shaped)
                    edge.shapedCrossings.push_back(crossingGrid(grid, name + " shaped_crossings",
                                                                edge.shapedSlews.size(), edge.shapedLoads.size()));
            }
            if (entry.contains("start_share") != entry.contains("persistence"))
                read.fail(name + " start_share and persistence come together");
            if (entry.contains("start_share")) {
                edge.startShare = read.number(entry.at("start_share"), name + " start_share");
                if (!(edge.startShare > 0.0 && edge.startShare < 0.5))
                    read.fail(name + " start_share must lie between 0 and 0.5");
                edge.startSlews = read.axis(entry.at("start_slews"), name + " start_slews");
                edge.startLoads = read.axis(entry.at("start_loads"), name + " start_loads");
                edge.startReleases = read.list(entry.at("start_releases"), name + " start_releases");
                if (edge.startReleases.size() != edge.startSlews.size())
                    read.fail(name + " start_releases must hold one time per start slew");
                edge.persistence = crossingGrid(entry.at("persistence"), name + " persistence", edge.startSlews.size(),
                                                edge.startLoads.size());
            }
            model.edges.push_back(edge);
        }
        if (model.edges.empty()) read.fail("no edges");

        for (const json& entry : root.at("remaining_misses")) {
            RemainingMiss miss;
            miss.cell = model.name;
            miss.arc = entry.at("arc").get<std::string>();
            miss.table = entry.at("table").get<std::string>();
            miss.interval = entry.at("interval").get<std::string>();
            miss.predicted = read.number(entry.at("predicted"), "remaining miss predicted");
            miss.tolerance = read.number(entry.at("tolerance"), "remaining miss tolerance");
            record.misses.push_back(miss);
        }
    } catch (const json::exception& error) {
        throw Error(what + ": garbled cell model (" + std::string(error.what()) + ")");
    }
    return record;
}

void writeCellFile(const std::string& path, const CellRecord& record) { writeFileAtomic(path, cellJson(record)); }

CellRecord readCellFile(const std::string& path) { return parseCellJson(readFile(path), path); }

}  // namespace dewl::characterise
