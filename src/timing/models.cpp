// Timing models of one corner
#include "timing/models.hpp"

#include <algorithm>
#include <filesystem>

#include "kit/corner.hpp"
#include "kit/libheader.hpp"
#include "util/error.hpp"
#include "views/drivers.hpp"
#include "views/liberty.hpp"
#include "views/receivers.hpp"

namespace dewl::timing {

Models Models::load(const std::string& libraryDir, const std::string& cornerName,
                    const std::vector<std::string>& drivers, const std::vector<std::string>& loads) {
    const kit::Corner& corner = kit::corner(cornerName);
    std::string liberty = libraryDir + "/dewl_lpflow_" + corner.name + ".lib";
    if (!std::filesystem::exists(liberty)) throw Error(liberty + ": no Liberty file for corner " + corner.name);

    // Read the named cells' pins, and the drivers' models, alone
    Models models;
    std::vector<std::string> cells = drivers;
    cells.insert(cells.end(), loads.begin(), loads.end());
    models.setPins(views::readLibertyPins(liberty, cells));
    models.setCorner(corner.name, corner.vdd);
    bool first = true;
    for (const auto& [name, pins] : models.pins_) {
        if (!drivers.empty() && std::find(drivers.begin(), drivers.end(), name) == drivers.end()) continue;
        std::string path = views::driverFilePath(libraryDir, name);
        if (!std::filesystem::exists(path))
            throw Error(path + ": no driver model of " + name + " beside the Liberty of corner " + corner.name);
        views::DriverCell cell = views::readDriverCell(path);
        if (cell.corner != corner.name) throw Error(path + ": written for corner " + cell.corner + ", not " + corner.name);
        if (cell.cell != name) throw Error(path + ": holds cell " + cell.cell + ", not " + name);
        if (!first && cell.vdd != models.vdd_) throw Error(path + ": written at another supply than its neighbours");
        models.setCorner(corner.name, cell.vdd);
        first = false;
        for (const model::DriverTable& table : cell.arcs) models.addDriver(table);
    }

    // Give each pin's receiver tables their shaped parts
    for (auto& [name, pins] : models.pins_) {
        std::string path = views::receiverFilePath(libraryDir, name);
        if (!std::filesystem::exists(path))
            throw Error(path + ": no receiver file of " + name + " beside the Liberty of corner " + corner.name);
        views::ReceiverShapes shapes = views::readReceiverShapes(path);
        if (shapes.cell != name) throw Error(path + ": holds cell " + shapes.cell + ", not " + name);
        if (shapes.corner != corner.name)
            throw Error(path + ": written for corner " + shapes.corner + ", not " + corner.name);
        for (auto& [pinName, pin] : pins) {
            if (pin.direction != "input" || pin.receiverRise.slews.empty()) continue;
            auto found = shapes.pins.find(pinName);
            if (found == shapes.pins.end()) throw Error(path + ": no receiver tables of pin " + pinName);
            views::addShape(pin.receiverRise, found->second.first, path + " pin " + pinName + " rise");
            views::addShape(pin.receiverFall, found->second.second, path + " pin " + pinName + " fall");
        }
    }

    // Take the thresholds from the Liberty header, as shares of each edge's own swing
    kit::LibertyHeader header = kit::readLibertyHeader(liberty);
    Thresholds rising{header.outputRise / 100, header.slewLowerRise / 100, header.slewUpperRise / 100};
    Thresholds falling{1 - header.outputFall / 100, 1 - header.slewUpperFall / 100, 1 - header.slewLowerFall / 100};
    for (const Thresholds& each : {rising, falling})
        if (!(each.slewLower > 0 && each.slewLower < each.delay && each.delay < each.slewUpper && each.slewUpper < 1))
            throw Error(liberty + ": delay and slew thresholds are out of order");
    models.setThresholds(rising, falling);
    models.techLef_ = kit::techLefPath(corner);
    return models;
}

Thresholds Models::thresholds(bool outputRising) const { return outputRising ? rising_ : falling_; }

const DriverTable& Models::driver(const std::string& cell, const std::string& relatedPin, bool inputRising) const {
    bool known = false;
    for (const DriverTable& table : drivers_) {
        if (table.cell != cell) continue;
        known = true;
        if (table.relatedPin == relatedPin && table.inputRising == inputRising) return table;
    }
    if (!known) throw Error("driver: no model of cell '" + cell + "' in corner " + corner_);
    throw Error("driver: cell " + cell + " has no model of pin '" + relatedPin + "' " +
                (inputRising ? "rising" : "falling"));
}

double Models::pinCapacitance(const std::string& cell, const std::string& pin, bool rising) const {
    auto found = pins_.find(cell);
    if (found == pins_.end()) throw Error("load: cell '" + cell + "' is not in the Liberty of corner " + corner_);
    auto entry = found->second.find(pin);
    if (entry == found->second.end() || entry->second.direction != "input")
        throw Error("load: cell " + cell + " has no input pin '" + pin + "'");
    double value = rising ? entry->second.riseCapacitance : entry->second.fallCapacitance;
    if (!(value > 0.0))
        throw Error("load: " + cell + " pin " + pin + " has no " + (rising ? "rise" : "fall") + "_capacitance");
    return value;
}

const model::ReceiverTable& Models::receiver(const std::string& cell, const std::string& pin,
                                                    bool rising) const {
    auto found = pins_.find(cell);
    if (found == pins_.end()) throw Error("load: cell '" + cell + "' is not in the Liberty of corner " + corner_);
    auto entry = found->second.find(pin);
    if (entry == found->second.end() || entry->second.direction != "input")
        throw Error("load: cell " + cell + " has no input pin '" + pin + "'");
    const auto& table = rising ? entry->second.receiverRise : entry->second.receiverFall;
    if (table.slews.empty())
        throw Error("load: " + cell + " pin " + pin + " has no receiver_capacitance1_" + (rising ? "rise" : "fall") +
                    " and receiver_capacitance2_" + (rising ? "rise" : "fall"));
    return table;
}

double Models::maxCapacitance(const std::string& cell) const {
    auto found = pins_.find(cell);
    if (found == pins_.end()) throw Error("driver: cell '" + cell + "' is not in the Liberty of corner " + corner_);
    for (const auto& [name, pin] : found->second)
        if (pin.direction == "output" && pin.maxCapacitance > 0.0) return pin.maxCapacitance;
    throw Error("driver: cell " + cell + " has no output pin with max_capacitance");
}

kit::WireRC Models::wire(const std::string& layer) const {
    auto found = layers_.find(layer);
    if (found != layers_.end()) return found->second;
    if (techLef_.empty()) throw Error("layer: unknown layer '" + layer + "'");
    return kit::wireRC(techLef_, layer);
}

void Models::setCorner(const std::string& corner, double vdd) {
    corner_ = corner;
    vdd_ = vdd;
}

void Models::setThresholds(const Thresholds& rising, const Thresholds& falling) {
    rising_ = rising;
    falling_ = falling;
}

void Models::addDriver(const DriverTable& table) {
    checkTable(table, "driver " + table.cell + " " + table.relatedPin);
    drivers_.push_back(table);
    if (drivers_.back().waveforms.empty()) recoverWaveforms(drivers_.back());
}

void Models::setPins(const std::map<std::string, std::map<std::string, views::LibertyPin>>& pins) {
    pins_ = pins;
}

void Models::setLayer(const std::string& layer, const kit::WireRC& rc) { layers_[layer] = rc; }

}  // namespace dewl::timing
