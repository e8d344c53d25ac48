// Timing models of one corner
#pragma once

#include <map>
#include <string>
#include <vector>

#include "kit/techlef.hpp"
#include "timing/driver_model.hpp"
#include "timing/engine.hpp"
#include "views/liberty.hpp"

namespace dewl::timing {

// dewl's own Liberty, the driver model files beside it, and the corner's technology LEF
class Models {
public:
    // Read dewl_lpflow_CORNER.lib, receivers/CELL.json and drivers/CELL.bin from the folder: the pins of the named
    // cells with their shaped receiver tables, and the driver models of `drivers` alone, or every cell of the Liberty
    // when none is named. A named cell the Liberty lacks is left out, so hasCell tells. A missing or garbled file is
    // an error naming it.
    static Models load(const std::string& libraryDir, const std::string& corner,
                       const std::vector<std::string>& drivers = {}, const std::vector<std::string>& loads = {});

    const std::string& corner() const { return corner_; }
    double vdd() const { return vdd_; }

    // Whether the Liberty holds the cell
    bool hasCell(const std::string& cell) const { return pins_.count(cell) != 0; }

    // Thresholds of an output edge as shares of its own swing
    Thresholds thresholds(bool outputRising) const;

    // The model of one arc and input edge; an unknown cell or arc is an error naming it
    const DriverTable& driver(const std::string& cell, const std::string& relatedPin, bool inputRising) const;

    // rise_capacitance for a rising pin, fall_capacitance for a falling one (F)
    double pinCapacitance(const std::string& cell, const std::string& pin, bool rising) const;

    // Receiver capacitance of a load pin for the edge it sees; a pin without both tables of that edge is an error
    const model::ReceiverTable& receiver(const std::string& cell, const std::string& pin, bool rising) const;

    // The output's max_capacitance (F)
    double maxCapacitance(const std::string& cell) const;

    // Per-micrometre R and C of a routing layer
    kit::WireRC wire(const std::string& layer) const;

    // Parts, set directly by tests and by the fit
    void setCorner(const std::string& corner, double vdd);
    void setThresholds(const Thresholds& rising, const Thresholds& falling);
    void addDriver(const DriverTable& table);
    void setPins(const std::map<std::string, std::map<std::string, views::LibertyPin>>& pins);
    void setLayer(const std::string& layer, const kit::WireRC& rc);

private:
    std::string corner_;
    double vdd_ = 0.0;
    Thresholds rising_;
    Thresholds falling_;
    std::vector<DriverTable> drivers_;
    std::map<std::string, std::map<std::string, views::LibertyPin>> pins_;
    std::map<std::string, kit::WireRC> layers_;
    std::string techLef_;
};

}  // namespace dewl::timing
