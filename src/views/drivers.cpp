// drivers.json
#include "views/drivers.hpp"

#include <map>
#include <nlohmann/json.hpp>

#include "util/error.hpp"
#include "util/files.hpp"

namespace dewl::views {

namespace {

using nlohmann::json;

std::vector<double> scaled(const std::vector<double>& values, double scale) {
    std::vector<double> result;
    for (double value : values) result.push_back(value * scale);
    return result;
}

std::string edgeName(bool rising) { return rising ? "rise" : "fall"; }

bool edgeOf(const json& value, const std::string& what) {
    std::string text = value.get<std::string>();
    if (text == "rise") return true;
    if (text == "fall") return false;
    throw Error(what + ": edge '" + text + "' is neither rise nor fall");
}

}  // namespace

std::string driversText(const DriverFile& file, const std::vector<std::string>& order,
                        const std::string& previousPath, const std::vector<std::string>& carried) {
    json document;
    document["corner"] = file.corner;
    document["vdd"] = file.vdd;
    document["units"] = {{"time", "ns"}, {"capacitance", "pF"}, {"resistance", "kohm"}, {"source", "swing"}};

    // Group arcs under their cells in the order met
    std::vector<std::string> met;
    std::map<std::string, json> cells;
    for (const DriverEntry& entry : file.entries) {
        const model::DriverTable& table = entry.table;
        json arc;
        arc["related_pin"] = table.relatedPin;
        arc["pin"] = table.pin;
        arc["input_edge"] = edgeName(table.inputRising);
        arc["output_edge"] = edgeName(table.outputRising);
        arc["slews_ns"] = scaled(table.slews, 1e9);
        arc["loads_pf"] = scaled(table.loads, 1e12);
        arc["resistance_kohm"] = scaled(table.resistance, 1e-3);
        arc["ceff_match_level"] = table.matchLevel;
        if (!table.wireResistances.empty()) {
            arc["wire_resistances_kohm"] = scaled(table.wireResistances, 1e-3);
            arc["wire_limit_kohm"] = table.wireLimit * 1e-3;
            arc["resistance_scale"] = table.resistanceScale;
            arc["ceff_match_levels"] = table.matchLevels;
        }
        json sources = json::array();
        for (const auto& row : table.sources) {
            json line = json::array();
            for (const model::Source& source : row)
                line.push_back({{"times_ns", scaled(source.t, 1e9)}, {"values", source.v}});
            sources.push_back(line);
        }
        arc["sources"] = sources;
        arc["ramp_tail"] = table.rampTail;
        if (!table.shapes.empty()) {
            json shaped = json::array();
            for (const auto& grid : table.shapedWaveforms) {
                json rows = json::array();
                for (const auto& row : grid) {
                    json line = json::array();
                    for (const model::Waveform& waveform : row) line.push_back(scaled(waveform.times, 1e9));
                    rows.push_back(line);
                }
                shaped.push_back(rows);
            }
            arc["input_shape_tails"] = table.shapes;
            arc["shaped_slews_ns"] = scaled(table.shapedSlews, 1e9);
            arc["shaped_loads_pf"] = scaled(table.shapedLoads, 1e12);
            arc["shaped_times_ns"] = shaped;
        }
        json fit = json::array();
        for (const FitSlew& slew : entry.fit) {
            json nets = json::array();
            for (const FitNetError& net : slew.nets)
                nets.push_back({{"layer", net.layer}, {"length_um", net.lengthUm}, {"load_pf", net.load * 1e12},
                                {"delay_error", net.delayError}, {"slew_error", net.slewError}});
            fit.push_back({{"slew_ns", slew.slew * 1e9}, {"nets", nets}});
        }
        arc["fit"] = fit;
        if (!cells.count(table.cell)) {
            met.push_back(table.cell);
            cells[table.cell] = {{"cell", table.cell}, {"arcs", json::array()}};
        }
        cells[table.cell]["arcs"].push_back(arc);
    }

    // Copy the carried cells' arcs unchanged from the file already written
    if (!carried.empty()) {
        json previous;
        try {
            previous = json::parse(readFile(previousPath));
            if (previous.at("corner").get<std::string>() != file.corner)
                throw Error(previousPath + ": written for corner " + previous.at("corner").get<std::string>() +
                            ", not " + file.corner);
            for (const std::string& name : carried) {
                if (cells.count(name)) throw Error(previousPath + ": " + name + " is both carried over and fitted");
                for (const json& cell : previous.at("cells"))
                    if (cell.at("cell").get<std::string>() == name) cells[name] = cell;
                if (!cells.count(name)) throw Error(previousPath + ": no driver arcs of " + name + " to carry over");
                met.push_back(name);
            }
        } catch (const json::exception& error) {
            throw Error(previousPath + ": garbled drivers file (" + std::string(error.what()) + ")");
        }
    }

    document["cells"] = json::array();
    if (order.empty()) {
        for (const std::string& name : met) document["cells"].push_back(cells[name]);
    } else {
        if (order.size() != cells.size()) throw Error("drivers.json: the cell order does not name every cell once");
        for (const std::string& name : order) {
            if (!cells.count(name)) throw Error("drivers.json: no driver arcs of " + name);
            document["cells"].push_back(cells[name]);
        }
    }
    return document.dump() + "\n";
}

void writeDrivers(const std::string& path, const DriverFile& file) { writeFileAtomic(path, driversText(file)); }

DriverFile readDrivers(const std::string& path) {
    std::string text = readFile(path);
    DriverFile file;
    try {
        json document = json::parse(text);
        file.corner = document.at("corner").get<std::string>();
        file.vdd = document.at("vdd").get<double>();
        if (document.at("units").at("resistance").get<std::string>() != "kohm")
            throw Error(path + ": R_T must be given in kohm");
        if (document.at("units").at("time").get<std::string>() != "ns" ||
            document.at("units").at("capacitance").get<std::string>() != "pF")
            throw Error(path + ": times must be in ns and loads in pF");
        for (const json& cell : document.at("cells")) {
            for (const json& arc : cell.at("arcs")) {
                DriverEntry entry;
                model::DriverTable& table = entry.table;
                table.cell = cell.at("cell").get<std::string>();
                table.relatedPin = arc.at("related_pin").get<std::string>();
                table.pin = arc.at("pin").get<std::string>();
                std::string what = path + ": " + table.cell + " " + table.relatedPin;
                table.inputRising = edgeOf(arc.at("input_edge"), what);
                table.outputRising = edgeOf(arc.at("output_edge"), what);
                table.slews = scaled(arc.at("slews_ns").get<std::vector<double>>(), 1e-9);
                table.loads = scaled(arc.at("loads_pf").get<std::vector<double>>(), 1e-12);

                // The one place R_T turns from kilohms into ohms
                table.resistance = scaled(arc.at("resistance_kohm").get<std::vector<double>>(), 1e3);
                table.matchLevel = arc.at("ceff_match_level").get<double>();

                for (const json& row : arc.at("sources")) {
                    std::vector<model::Source> line;
                    for (const json& point : row) {
                        model::Source source;
                        source.t = scaled(point.at("times_ns").get<std::vector<double>>(), 1e-9);
                        source.v = point.at("values").get<std::vector<double>>();
                        line.push_back(source);
                    }
                    table.sources.push_back(line);
                }

                // R_T along the wire is kept as a share of the slew's own R_T above
                if (arc.contains("wire_resistances_kohm")) {
                    table.wireResistances = scaled(arc.at("wire_resistances_kohm").get<std::vector<double>>(), 1e3);
                    table.resistanceScale = arc.at("resistance_scale").get<std::vector<std::vector<double>>>();
                    table.matchLevels = arc.at("ceff_match_levels").get<std::vector<std::vector<double>>>();
                    table.wireLimit = arc.at("wire_limit_kohm").get<double>() * 1e3;
                }
                // Shaped-input waveforms are kept as crossing times at the lumped levels
                if (arc.contains("ramp_tail")) table.rampTail = arc.at("ramp_tail").get<double>();
                if (arc.contains("input_shape_tails") != arc.contains("shaped_times_ns"))
                    throw Error(what + ": input_shape_tails and shaped_times_ns come together");
                if (arc.contains("input_shape_tails")) {
                    table.shapes = arc.at("input_shape_tails").get<std::vector<double>>();
                    table.shapedSlews = scaled(arc.at("shaped_slews_ns").get<std::vector<double>>(), 1e-9);
                    table.shapedLoads = scaled(arc.at("shaped_loads_pf").get<std::vector<double>>(), 1e-12);
                    for (const json& grid : arc.at("shaped_times_ns")) {
                        std::vector<std::vector<model::Waveform>> rows;
                        for (const json& row : grid) {
                            std::vector<model::Waveform> line;
                            for (const json& point : row) {
                                model::Waveform waveform;
                                waveform.levels = model::waveformLevels();
                                waveform.times = scaled(point.get<std::vector<double>>(), 1e-9);
                                line.push_back(waveform);
                            }
                            rows.push_back(line);
                        }
                        table.shapedWaveforms.push_back(rows);
                    }
                }
                model::checkTable(table, what);
                model::recoverWaveforms(table);
                file.entries.push_back(entry);
            }
        }
    } catch (const json::exception& error) {
        throw Error(path + ": garbled drivers file (" + std::string(error.what()) + ")");
    }
    if (file.entries.empty()) throw Error(path + ": no driver arcs");
    return file;
}

}  // namespace dewl::views
