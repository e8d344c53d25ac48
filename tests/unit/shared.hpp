// Shared test fixtures
#pragma once

#include <cmath>
#include <filesystem>
#include <string>
#include <vector>

#include "char/driver.hpp"
#include "model/cell.hpp"
#include "model/driver.hpp"
#include "timing/engine.hpp"
#include "timing/models.hpp"
#include "util/files.hpp"
#include "views/liberty.hpp"

namespace dewl::test {

// Write a file into a folder of the system's temporary folder and return its path
inline std::string scratch(const std::string& folder, const std::string& name, const std::string& text) {
    std::string directory = (std::filesystem::temp_directory_path() / folder).string();
    makeFolders(directory);
    std::string path = directory + "/" + name;
    writeFileAtomic(path, text);
    return path;
}

// Unit ramp of duration `rise` through a first-order lag tau, in closed form. The tail is written with
// exp((rise - t) / tau) because exp(rise / tau) overflows for a slow ramp into a small load.
// A receiver table taken under ramps alone
inline model::ReceiverTable rampReceiver(std::vector<double> slews, std::vector<double> loads, model::Grid first,
                                         model::Grid second) {
    model::ReceiverTable table;
    table.slews = std::move(slews);
    table.loads = std::move(loads);
    table.first = std::move(first);
    table.second = std::move(second);
    return table;
}

inline double rampThroughLag(double t, double rise, double tau) {
    if (t <= 0.0) return 0.0;
    if (t <= rise) return (t - tau * (1.0 - std::exp(-t / tau))) / rise;
    return 1.0 - tau / rise * (std::exp((rise - t) / tau) - std::exp(-t / tau));
}

// First time the lagged ramp reaches `level`, by bisection
inline double lagCrossing(double level, double rise, double tau) {
    double low = 0.0, high = rise + 60.0 * tau;
    for (int i = 0; i < 200; ++i) {
        double middle = 0.5 * (low + high);
        (rampThroughLag(middle, rise, tau) >= level ? high : low) = middle;
    }
    return 0.5 * (low + high);
}

// A linear cell: a ramp of the input's full duration, 20 ps late, behind `resistance`
inline model::Waveform linearCell(double slew, double resistance, double load) {
    double rise = slew / 0.6;
    double tau = resistance * load;
    model::Waveform waveform;
    waveform.levels = model::waveformLevels();
    for (double level : waveform.levels) waveform.times.push_back(lagCrossing(level, rise, tau) - rise / 2 + 20e-12);
    return waveform;
}

// The linear cell "driver" (A to X) as lumped.json gives it
inline model::DriverTable linearArc(double resistance, const std::vector<double>& slews,
                                   const std::vector<double>& loads) {
    model::DriverTable arc;
    arc.cell = "driver";
    arc.relatedPin = "A";
    arc.pin = "X";
    arc.slews = slews;
    arc.loads = loads;
    for (double slew : arc.slews) {
        arc.waveforms.emplace_back();
        for (double load : arc.loads) arc.waveforms.back().push_back(linearCell(slew, resistance, load));
    }
    return arc;
}

// The linear cell's table, fitted at its own resistance at every slew
inline model::DriverTable linearTable(double resistance, const std::vector<double>& slews,
                                      const std::vector<double>& loads) {
    model::DriverTable table = linearArc(resistance, slews, loads);
    characterise::setResistance(table, std::vector<double>(slews.size(), resistance));
    return table;
}

// An empty driver table of the test cell "driver", a buffer from A to X
inline model::DriverTable bufferTable(bool outputRising) {
    model::DriverTable table;
    table.cell = "driver";
    table.relatedPin = "A";
    table.pin = "X";
    table.inputRising = outputRising;
    table.outputRising = outputRising;
    return table;
}

// Far-end delay and slew of the linear cell's own ramp driving the exact line through `driverResistance`
inline characterise::FitReference exactReference(double driverResistance, double slew, const timing::Wire& wire) {
    characterise::FitReference reference;
    reference.wire = wire;
    double rise = slew / 0.6;
    model::Source ramp{{20e-12 - rise / 2, 20e-12 + rise / 2}, {0.0, 1.0}};
    timing::EdgeResult exact = timing::driveLine(driverResistance, ramp, wire, timing::Thresholds{});
    reference.delay = exact.delay;
    reference.slew = exact.slew;
    return reference;
}

// One arc and edge of the inverter below; a falling input's delays are twice a rising one's, so a swap shows
inline model::EdgeTables inverterEdge(bool inputRising) {
    model::EdgeTables tables;
    tables.relatedPin = "A";
    tables.pin = "Y";
    tables.inputRising = inputRising;
    tables.outputRising = !inputRising;
    tables.slews = {10e-12, 100e-12};
    tables.loads = {1e-15, 10e-15};
    double sign = inputRising ? 1.0 : 2.0;
    tables.delay = {{sign * 10e-12, sign * 20e-12}, {sign * 15e-12, sign * 31e-12}};
    tables.transition = {{12e-12, 40e-12}, {18e-12, 47e-12}};
    tables.energy = {{1e-15, 1.1e-15}, {1.2e-15, 1.4e-15}};
    tables.inputCharge = {{1e-15, 1e-15}, {1e-15, 1e-15}};
    tables.crossings.assign(2, std::vector<std::vector<double>>(2, std::vector<double>(25, 1e-11)));
    return tables;
}

// A library of one inverter at tt, with the given receiver tables on its input
inline model::LibraryModel inverterLibrary(const model::ReceiverTable& receiverRise,
                                           const model::ReceiverTable& receiverFall) {
    model::LibraryModel library;
    library.name = "dewl_lpflow_tt";
    library.corner = "tt";
    library.vdd = 1.8;
    library.temperature = 25;
    auto& header = library.header;
    header.libraryName = "kit";
    header.timeUnit = "1ns";
    header.voltageUnit = "1V";
    header.currentUnit = "1mA";
    header.leakagePowerUnit = "1nW";
    header.pullingResistanceUnit = "1kohm";
    header.capacitiveLoadScale = 1.0;
    header.capacitiveLoadUnit = "pf";
    header.nomProcess = 1.0;
    header.operatingConditions = "tt_025C_1v80";
    header.inputRise = header.inputFall = header.outputRise = header.outputFall = 50;
    header.slewLowerRise = header.slewLowerFall = 20;
    header.slewUpperRise = header.slewUpperFall = 80;
    model::CellModel cell;
    cell.name = "sky130_fd_sc_hd__lpflow_clkinvkapwr_2";
    cell.area = 5.0048;
    cell.maxCapacitance = 400e-15;
    cell.maxTransition = 1.5e-9;
    cell.pins["A"].rise = 4.5e-15;
    cell.pins["A"].fall = 4.7e-15;
    cell.pins["A"].receiverRise = receiverRise;
    cell.pins["A"].receiverFall = receiverFall;
    cell.leakage = {{{{"A", 0}}, 6e-12}, {{{"A", 1}}, 18e-12}};
    cell.edges = {inverterEdge(true), inverterEdge(false)};
    library.cells.push_back(cell);
    return library;
}

// Input pin of a test cell (F)
inline views::LibertyPin inputPin(double riseCapacitance, double fallCapacitance,
                                  const model::ReceiverTable& receiverRise, const model::ReceiverTable& receiverFall) {
    views::LibertyPin input;
    input.direction = "input";
    input.riseCapacitance = riseCapacitance;
    input.fallCapacitance = fallCapacitance;
    input.receiverRise = receiverRise;
    input.receiverFall = receiverFall;
    return input;
}

// Models of the test cell "driver", whose input A loads its own output X, with one routing layer met1
inline timing::Models selfLoadModels(const model::DriverTable& rising, const model::DriverTable& falling,
                                     const views::LibertyPin& input, double maxCapacitance, const kit::WireRC& met1) {
    timing::Models models;
    models.setCorner("tt", 1.8);
    models.setThresholds({0.5, 0.2, 0.8}, {0.5, 0.2, 0.8});
    models.addDriver(rising);
    models.addDriver(falling);
    views::LibertyPin output;
    output.direction = "output";
    output.maxCapacitance = maxCapacitance;
    models.setPins({{"driver", {{"A", input}, {"X", output}}}});
    models.setLayer("met1", met1);
    return models;
}

}  // namespace dewl::test
