// Lumped-load waveforms for the driver model
#include "char/lumped.hpp"

#include <nlohmann/json.hpp>

#include "model/driver.hpp"
#include "util/files.hpp"

namespace dewl::characterise {

std::string lumpedJson(const LibraryModel& library) {
    using nlohmann::json;
    auto scaled = [](const std::vector<double>& values, double scale) {
        json list = json::array();
        for (double value : values) list.push_back(value / scale);
        return list;
    };
    auto grid = [&](const Grid& values, double scale) {
        json rows = json::array();
        for (const auto& row : values) rows.push_back(scaled(row, scale));
        return rows;
    };

    json root;
    root["corner"] = library.corner;
    root["vdd"] = library.vdd;
    root["cells"] = json::array();
    for (const auto& cell : library.cells) {
        json entry;
        entry["cell"] = cell.name;
        entry["arcs"] = json::array();
        for (const auto& edge : cell.edges) {
            json arc;
            arc["related_pin"] = edge.relatedPin;
            arc["pin"] = edge.pin;
            arc["input_edge"] = edge.inputRising ? "rise" : "fall";
            arc["output_edge"] = edge.outputRising ? "rise" : "fall";
            arc["slews_ns"] = scaled(edge.slews, 1e-9);
            arc["loads_pf"] = scaled(edge.loads, 1e-12);
            arc["levels"] = waveformLevels();
            json times = json::array();
            for (const auto& row : edge.crossings) {
                json loads = json::array();
                for (const auto& point : row) loads.push_back(scaled(point, 1e-9));
                times.push_back(loads);
            }
            arc["times_ns"] = times;
            const kit::LibertyHeader& header = library.header;
            arc["ramp_tail"] = model::rampTail(
                (edge.inputRising ? header.slewLowerRise : header.slewLowerFall) / 100.0,
                (edge.inputRising ? header.slewUpperRise : header.slewUpperFall) / 100.0);
            if (!edge.shapes.empty()) {
                json shaped = json::array();
                for (const auto& grid : edge.shapedCrossings) {
                    json rows = json::array();
                    for (const auto& row : grid) {
                        json loads = json::array();
                        for (const auto& point : row) loads.push_back(scaled(point, 1e-9));
                        rows.push_back(loads);
                    }
                    shaped.push_back(rows);
                }
                arc["input_shape_tails"] = edge.shapes;
                arc["shaped_slews_ns"] = scaled(edge.shapedSlews, 1e-9);
                arc["shaped_loads_pf"] = scaled(edge.shapedLoads, 1e-12);
                arc["shaped_times_ns"] = shaped;
            }
            if (edge.startShare > 0.0) {
                arc["start_share"] = edge.startShare;
                arc["start_slews_ns"] = scaled(edge.startSlews, 1e-9);
                arc["start_loads_pf"] = scaled(edge.startLoads, 1e-12);
                arc["start_releases_ns"] = scaled(edge.startReleases, 1e-9);
                arc["persistence"] = edge.persistence;
            }
            arc["delay_ns"] = grid(edge.delay, 1e-9);
            arc["transition_ns"] = grid(edge.transition, 1e-9);
            entry["arcs"].push_back(arc);
        }
        root["cells"].push_back(entry);
    }
    return root.dump(1) + "\n";
}

void writeLumpedJson(const std::string& path, const LibraryModel& library) { writeFileAtomic(path, lumpedJson(library)); }

}  // namespace dewl::characterise
