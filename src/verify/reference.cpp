// Transistor-level references
#include "verify/reference.hpp"

#include <algorithm>
#include <cmath>
#include <cstdlib>
#include <regex>
#include <sstream>

#include "model/driver.hpp"
#include "util/error.hpp"
#include "util/files.hpp"

namespace dewl::verify {

namespace {

const std::string kLibraryPrefix = "sky130_fd_sc_hd__lpflow_";

std::string environment(const char* name) {
    const char* value = std::getenv(name);
    if (!value || !*value) throw Error(std::string("$") + name + " is not set; the reference needs it");
    return value;
}

// Wrapper subcircuits in decks/ref_cells.sp, by cell and switching pin
const std::vector<ReferenceArc>& arcs() {
    static const std::vector<ReferenceArc> list = {
        {"sky130_fd_sc_hd__lpflow_isobufsrc_1", "A", "X", false},
        {"sky130_fd_sc_hd__lpflow_isobufsrc_1", "SLEEP", "X", true},
        {"sky130_fd_sc_hd__lpflow_isobufsrc_2", "A", "X", false},
        {"sky130_fd_sc_hd__lpflow_isobufsrc_2", "SLEEP", "X", true},
        {"sky130_fd_sc_hd__lpflow_isobufsrc_4", "A", "X", false},
        {"sky130_fd_sc_hd__lpflow_isobufsrc_4", "SLEEP", "X", true},
        {"sky130_fd_sc_hd__lpflow_isobufsrc_8", "A", "X", false},
        {"sky130_fd_sc_hd__lpflow_isobufsrc_8", "SLEEP", "X", true},
        {"sky130_fd_sc_hd__lpflow_isobufsrc_16", "A", "X", false},
        {"sky130_fd_sc_hd__lpflow_isobufsrc_16", "SLEEP", "X", true},
        {"sky130_fd_sc_hd__lpflow_inputiso1p_1", "A", "X", false},
        {"sky130_fd_sc_hd__lpflow_inputiso1p_1", "SLEEP", "X", false},
        {"sky130_fd_sc_hd__lpflow_clkinvkapwr_2", "A", "Y", true},
    };
    return list;
}

std::string wrapperName(const std::string& role, const std::string& cell, const std::string& pin) {
    return "ref_" + role + "_" + shortCellName(cell) + "_" + pin;
}

std::string edgeWord(bool rising) { return rising ? "rise" : "fall"; }

// Voltage at a share of an edge's swing, a falling edge counted down from the supply
std::string swingLevel(double share, bool rising, double vdd) {
    return spice::number(vdd * (rising ? share : 1.0 - share));
}

std::string measureName(const std::string& quantity, size_t stage, bool inputRising) {
    return quantity + std::to_string(stage + 1) + (inputRising ? "_r" : "_f");
}

// Measures of one input edge at every stage's near and far end
std::string measures(const ReferenceCase& reference, bool inputRising, double vdd) {
    std::ostringstream text;
    std::string half = spice::number(0.5 * vdd);
    std::string low = spice::number(0.2 * vdd);
    std::string high = spice::number(0.8 * vdd);
    bool stageInputRising = inputRising;
    for (size_t i = 0; i < reference.stages.size(); ++i) {
        const ReferenceArc& arc = referenceArc(reference.stages[i].cell, reference.stages[i].pin);
        bool outputRising = arc.inverting ? !stageInputRising : stageInputRising;
        std::string stageInput = i == 0 ? "in" : "far" + std::to_string(i);
        std::string near = "near" + std::to_string(i + 1);
        std::string far = "far" + std::to_string(i + 1);
        text << "meas tran " << measureName("cell", i, inputRising) << " trig v(" << stageInput << ") val=" << half
             << " " << edgeWord(stageInputRising) << "=1 targ v(" << near << ") val=" << half << " "
             << edgeWord(outputRising) << "=1\n";
        text << "meas tran " << measureName("arrival", i, inputRising) << " trig v(in) val=" << half << " "
             << edgeWord(inputRising) << "=1 targ v(" << far << ") val=" << half << " " << edgeWord(outputRising)
             << "=1\n";
        text << "meas tran " << measureName("low", i, inputRising) << " when v(" << far << ")=" << low << " "
             << edgeWord(outputRising) << "=1\n";
        text << "meas tran " << measureName("high", i, inputRising) << " when v(" << far << ")=" << high << " "
             << edgeWord(outputRising) << "=1\n";
        stageInputRising = outputRising;
    }

    // Find where the last far end settles to the tail level
    if (reference.farTail) {
        std::string far = "far" + std::to_string(reference.stages.size());
        text << "meas tran " << (inputRising ? "tail_r" : "tail_f") << " when v(" << far
             << ")=" << swingLevel(model::tailLevel, stageInputRising, vdd) << " " << edgeWord(stageInputRising)
             << "=1\n";
    }

    // Reach through the first load cell's wrapper to its output
    if (reference.loadOutput) {
        if (reference.loads.empty() || reference.lumpedPins > 0.0)
            throw Error(reference.name + ": the load cell output needs a load cell");
        const ReferenceLoad& load = reference.loads.front();
        bool outputRising = referenceArc(load.cell, load.pin).inverting ? !stageInputRising : stageInputRising;
        text << "meas tran " << (inputRising ? "output_r" : "output_f") << " trig v(in) val=" << half << " "
             << edgeWord(inputRising) << "=1 targ v(xload1.out) val=" << half << " " << edgeWord(outputRising)
             << "=1\n";
    }
    return text.str();
}

// Driver, wire and load instances, with every port order in decks/ref_cells.sp
std::string circuit(const ReferenceCase& reference, const std::string& rcCorner) {
    std::ostringstream text;
    for (size_t i = 0; i < reference.stages.size(); ++i) {
        const ReferenceStage& stage = reference.stages[i];
        referenceArc(stage.cell, stage.pin);
        WirePerUm wire = referenceWire(stage.layer, rcCorner);
        std::string stageInput = i == 0 ? "in" : "far" + std::to_string(i);
        std::string index = std::to_string(i + 1);
        text << "Xdrive" << index << " " << stageInput << " near" << index << " vdd "
             << wrapperName("drive", stage.cell, stage.pin) << "\n";
        text << "Xwire" << index << " near" << index << " far" << index << " ref_wire" << reference.sections
             << " rtotal=" << spice::number(wire.resistance * stage.lengthUm)
             << " ctotal=" << spice::number(wire.capacitance * stage.lengthUm) << "\n";
    }
    std::string last = "far" + std::to_string(reference.stages.size());
    if (reference.lumpedPins > 0.0) {
        text << "Cpins " << last << " 0 " << spice::number(reference.lumpedPins) << "\n";
        return text.str();
    }
    int count = 0;
    for (const ReferenceLoad& load : reference.loads) {
        if (!hasReferenceLoad(load.cell, load.pin))
            throw Error(reference.name + ": no reference load for " + load.cell + " pin " + load.pin);
        for (int i = 0; i < load.count; ++i)
            text << "Xload" << ++count << " " << last << " vdd " << wrapperName("load", load.cell, load.pin) << "\n";
    }
    return text.str();
}

double figure(const std::map<std::string, double>& values, const std::string& name, const std::string& deck) {
    auto found = values.find(name);
    if (found == values.end()) throw Error(deck + ": no figure '" + name + "' in the ngspice log");
    if (!std::isfinite(found->second)) throw Error(deck + ": figure '" + name + "' is not finite");
    return found->second;
}

ReferenceEdge readEdge(const std::map<std::string, double>& values, const ReferenceCase& reference,
                       bool inputRising, const std::string& deck) {
    ReferenceEdge edge;
    edge.inputRising = inputRising;
    for (size_t i = 0; i < reference.stages.size(); ++i) {
        edge.cellDelay.push_back(figure(values, measureName("cell", i, inputRising), deck));
        edge.arrival.push_back(figure(values, measureName("arrival", i, inputRising), deck));
        double low = figure(values, measureName("low", i, inputRising), deck);
        double high = figure(values, measureName("high", i, inputRising), deck);
        edge.slew.push_back(std::fabs(high - low));
    }
    if (reference.loadOutput) edge.loadOutput = figure(values, inputRising ? "output_r" : "output_f", deck);

    // Take the tail from the later slew crossing, which is the upper threshold of either edge
    if (reference.farTail) {
        size_t last = reference.stages.size() - 1;
        double upper = std::max(figure(values, measureName("low", last, inputRising), deck),
                                figure(values, measureName("high", last, inputRising), deck));
        edge.farTailPart = figure(values, inputRising ? "tail_r" : "tail_f", deck) - upper;
        if (!(edge.farTailPart > 0.0))
            throw Error(deck + ": the far end reaches the tail level before its upper slew threshold");
    }
    return edge;
}

}  // namespace

BenchInputs benchInputs() {
    BenchInputs inputs;
    inputs.folder = environment("SIGNOFF_DIR");
    inputs.netlist = environment("SIGNOFF_NETLIST");
    inputs.header = environment("SIGNOFF_HEADER");
    inputs.corner = environment("SIGNOFF_CORNER");

    // Read both files now, so a missing one stops the bench before any run
    std::string netlist = readFile(inputs.netlist);
    if (netlist.find(".subckt") == std::string::npos && netlist.find(".SUBCKT") == std::string::npos)
        throw Error(inputs.netlist + ": holds no subcircuit");
    inputs.vdd = headerSupply(readFile(inputs.header), inputs.header);
    makeFolders(inputs.folder);
    return inputs;
}

double headerSupply(const std::string& headerText, const std::string& headerPath) {
    static const std::regex supply(R"(^\s*\.param\s+vdd\s*=\s*([-+0-9.eE]+)\s*$)", std::regex::icase);
    std::istringstream lines(headerText);
    std::string line;
    std::smatch match;
    while (std::getline(lines, line)) {
        if (!std::regex_search(line, match, supply)) continue;
        double vdd = std::strtod(match[1].str().c_str(), nullptr);
        if (!(vdd > 0.0)) throw Error(headerPath + ": .param vdd is not positive");
        return vdd;
    }
    throw Error(headerPath + ": no '.param vdd=' line");
}

// Each layer at its LEF WIDTH, R = RPERSQ / WIDTH and C = CPERSQDIST x WIDTH + 2 x EDGECAPACITANCE, with the
// LEF's capacitance in pF per um. Only RPERSQ differs between the nom, min and max files.
//   met1  WIDTH 0.14  RPERSQ 0.125, 0.105, 0.145  CPERSQDIST 25.7784e-6  EDGECAPACITANCE 40.567e-6
//         R = 0.125 / 0.14 = 0.892857 ohm/um at nom
//         C = 25.7784e-6 x 0.14 + 2 x 40.567e-6 = 3.608976e-6 + 81.134e-6 = 84.742976e-6 pF/um
//   met2  WIDTH 0.14  RPERSQ 0.125, 0.105, 0.145  CPERSQDIST 16.9423e-6  EDGECAPACITANCE 37.759e-6
//         R = 0.125 / 0.14 = 0.892857 ohm/um at nom
//         C = 16.9423e-6 x 0.14 + 2 x 37.759e-6 = 2.371922e-6 + 75.518e-6 = 77.889922e-6 pF/um
//   met3  WIDTH 0.30  RPERSQ 0.047, 0.038, 0.056  CPERSQDIST 12.3729e-6  EDGECAPACITANCE 40.989e-6
//         R = 0.047 / 0.30 = 0.156667 ohm/um at nom
//         C = 12.3729e-6 x 0.30 + 2 x 40.989e-6 = 3.71187e-6 + 81.978e-6 = 85.68987e-6 pF/um
WirePerUm referenceWire(const std::string& layer, const std::string& rcCorner) {
    double sheet = 0.0;
    double width = 0.0;
    WirePerUm wire;
    if (layer == "met1" || layer == "met2") {
        width = 0.14;
        if (rcCorner == "nom") sheet = 0.125;
        else if (rcCorner == "min") sheet = 0.105;
        else if (rcCorner == "max") sheet = 0.145;
        wire.capacitance = layer == "met1" ? 84.742976e-18 : 77.889922e-18;
    } else if (layer == "met3") {
        width = 0.30;
        if (rcCorner == "nom") sheet = 0.047;
        else if (rcCorner == "min") sheet = 0.038;
        else if (rcCorner == "max") sheet = 0.056;
        wire.capacitance = 85.68987e-18;
    } else {
        throw Error("reference: no wire for layer '" + layer + "' (met1, met2 or met3)");
    }
    if (sheet == 0.0) throw Error("reference: unknown technology LEF corner '" + rcCorner + "'");
    wire.resistance = sheet / width;
    return wire;
}

std::string rcCornerOf(const std::string& corner) {
    if (corner == "tt") return "nom";
    if (corner == "ss") return "max";
    if (corner == "ff") return "min";
    throw Error("reference: unknown corner '" + corner + "'");
}

const ReferenceArc& referenceArc(const std::string& cell, const std::string& pin) {
    for (const ReferenceArc& arc : arcs())
        if (arc.cell == cell && arc.pin == pin) return arc;
    throw Error("reference: no reference driver for " + cell + " pin " + pin);
}

bool hasReferenceLoad(const std::string& cell, const std::string& pin) {
    return pin == "A" && (cell == "sky130_fd_sc_hd__lpflow_isobufsrc_1" || cell == "sky130_fd_sc_hd__lpflow_isobufsrc_2" ||
                          cell == "sky130_fd_sc_hd__lpflow_isobufsrc_4" || cell == "sky130_fd_sc_hd__lpflow_isobufsrc_8" ||
                          cell == "sky130_fd_sc_hd__lpflow_isobufsrc_16" ||
                          cell == "sky130_fd_sc_hd__lpflow_inputiso1p_1" ||
                          cell == "sky130_fd_sc_hd__lpflow_clkinvkapwr_2");
}

std::string shortCellName(const std::string& cell) {
    if (cell.rfind(kLibraryPrefix, 0) == 0) return cell.substr(kLibraryPrefix.size());
    return cell;
}

std::string referenceDeck(const ReferenceCase& reference, const BenchInputs& inputs, const std::string& templateName) {
    if (reference.stages.empty()) throw Error(reference.name + ": no stage");
    if (reference.loads.empty()) throw Error(reference.name + ": no load");
    if (reference.sections != 30 && reference.sections != 60)
        throw Error(reference.name + ": the reference wire has 30 or 60 sections");
    if (!(reference.inputSlew > 0.0)) throw Error(reference.name + ": input slew must be positive");
    if (!(reference.maxStep > 0.0)) throw Error(reference.name + ": maximum step must be positive");
    for (const ReferenceStage& stage : reference.stages)
        if (!(stage.lengthUm > 0.0)) throw Error(reference.name + ": wire length must be positive");

    // Set the stop time by the number of stages, 6 ns each after the input ramp
    double rampStart = 50e-12;
    double rampEnd = rampStart + reference.inputSlew / 0.6;
    double stop = rampEnd + 6e-9 * static_cast<double>(reference.stages.size());
    double steps = stop / reference.maxStep;
    if (steps > 200000.0) throw Error(reference.name + ": more than 200000 transient steps");

    if (!(reference.outputLoad >= 0.0)) throw Error(reference.name + ": the load cells' output load is negative");
    std::string cells = spice::fillTemplate(spice::loadTemplate("ref_cells"),
                                            {{"output_load", spice::number(reference.outputLoad)}}, "ref_cells");
    std::map<std::string, std::string> fields = {
        {"name", reference.name},
        {"header", inputs.header},
        {"netlist", inputs.netlist},
        {"wire", spice::loadTemplate("ref_wire")},
        {"cells", cells},
        {"slew", spice::number(reference.inputSlew)},
        {"ramp_start", spice::number(rampStart)},
        {"ramp_end", spice::number(rampEnd)},
        {"vdd", spice::number(inputs.vdd)},
        {"circuit", circuit(reference, rcCornerOf(inputs.corner))},
        {"print_step", spice::number(reference.maxStep)},
        {"stop", spice::number(stop)},
        {"max_step", spice::number(reference.maxStep)},
        {"measures_rise", measures(reference, true, inputs.vdd)},
        {"measures_fall", measures(reference, false, inputs.vdd)},
    };
    return spice::fillTemplate(spice::loadTemplate(templateName), fields, templateName);
}

ReferenceResult readReference(const spice::RunOutput& output, const ReferenceCase& reference) {
    std::map<std::string, double> values = spice::figures(output);
    ReferenceResult result;
    result.deckPath = output.deckPath;
    result.rise = readEdge(values, reference, true, output.deckPath);
    result.fall = readEdge(values, reference, false, output.deckPath);
    return result;
}

ReferenceResult runReference(const ReferenceCase& reference, const BenchInputs& inputs,
                             const std::string& templateName, const std::string& folder) {
    std::string deck = referenceDeck(reference, inputs, templateName);
    spice::RunOutput output = spice::run(folder, templateName, deck);
    return readReference(output, reference);
}

std::vector<PlaybackEdge> runPlayback(const std::vector<Playback>& playbacks, const BenchInputs& inputs,
                                      const std::string& folder) {
    if (playbacks.empty()) throw Error("playback: nothing to play back");

    // Shift every source so that it starts after time zero
    double first = 0.0;
    double last = 0.0;
    for (const Playback& playback : playbacks) {
        if (playback.source.t.size() < 2 || playback.source.t.size() != playback.source.v.size())
            throw Error("playback " + playback.name + ": source needs matching times and values");
        first = std::min(first, playback.source.t.front());
        last = std::max(last, playback.source.t.back());
    }
    double offset = 10e-12 - first;
    double maxStep = 1e-12;
    double stop = offset + last + 6e-9;
    if (stop / maxStep > 200000.0) throw Error("playback: more than 200000 transient steps");

    std::ostringstream circuit;
    std::ostringstream measureText;
    std::string rcCorner = rcCornerOf(inputs.corner);
    for (size_t i = 0; i < playbacks.size(); ++i) {
        const Playback& playback = playbacks[i];
        if (!(playback.driverResistance > 0.0) || !(playback.lengthUm > 0.0) || !(playback.load >= 0.0))
            throw Error("playback " + playback.name + ": R_T and length must be positive and the load not negative");
        WirePerUm wire = referenceWire(playback.layer, rcCorner);
        std::string index = std::to_string(i + 1);

        // Source in volts, falling outputs counted down from the supply
        circuit << "* " << playback.name << "\nVsource" << index << " source" << index << " 0 PWL(";
        for (size_t k = 0; k < playback.source.t.size(); ++k) {
            double share = playback.source.v[k];
            double volts = inputs.vdd * (playback.outputRising ? share : 1.0 - share);
            circuit << "\n+ " << spice::number(playback.source.t[k] + offset) << " " << spice::number(volts);
        }
        circuit << ")\nRdriver" << index << " source" << index << " near" << index << " "
                << spice::number(playback.driverResistance) << "\nXwire" << index << " near" << index << " far"
                << index << " ref_wire30 rtotal=" << spice::number(wire.resistance * playback.lengthUm)
                << " ctotal=" << spice::number(wire.capacitance * playback.lengthUm) << "\nCload" << index << " far"
                << index << " 0 " << spice::number(std::max(playback.load, 1e-18)) << "\n";

        for (const auto& [measure, share] : {std::pair{"middle", 0.5}, std::pair{"low", 0.2}, std::pair{"high", 0.8},
                                             std::pair{"end", model::tailLevel}})
            measureText << "meas tran " << measure << index << " when v(far" << index
                        << ")=" << swingLevel(share, playback.outputRising, inputs.vdd) << " "
                        << edgeWord(playback.outputRising) << "=1\n";
    }

    std::map<std::string, std::string> fields = {
        {"name", playbacks.front().name + " and " + std::to_string(playbacks.size() - 1) + " more"},
        {"wire", spice::loadTemplate("ref_wire")},
        {"circuit", circuit.str()},
        {"print_step", spice::number(maxStep)},
        {"stop", spice::number(stop)},
        {"max_step", spice::number(maxStep)},
        {"measures", measureText.str()},
    };
    spice::RunOutput output =
        spice::run(folder, "ref_playback", spice::fillTemplate(spice::loadTemplate("ref_playback"), fields, "ref_playback"));
    return readPlayback(output, playbacks.size(), offset);
}

std::vector<PlaybackEdge> readPlayback(const spice::RunOutput& output, size_t count, double offset) {
    std::map<std::string, double> values = spice::figures(output);
    std::vector<PlaybackEdge> edges;
    for (size_t i = 0; i < count; ++i) {
        std::string index = std::to_string(i + 1);
        PlaybackEdge edge;
        edge.lower = figure(values, "low" + index, output.deckPath) - offset;
        edge.delay = figure(values, "middle" + index, output.deckPath) - offset;
        edge.upper = figure(values, "high" + index, output.deckPath) - offset;
        edge.end = figure(values, "end" + index, output.deckPath) - offset;
        if (!(edge.lower < edge.delay && edge.delay < edge.upper && edge.upper < edge.end))
            throw Error(output.deckPath + ": the far end of playback " + index + " crosses its levels out of order");
        edge.slew = edge.upper - edge.lower;
        edges.push_back(edge);
    }
    return edges;
}

std::string absentCell(const std::vector<ReferenceStage>& stages, const std::vector<std::string>& loads,
                       const std::function<bool(const std::string&)>& present) {
    for (const ReferenceStage& stage : stages)
        if (!present(stage.cell)) return stage.cell;
    for (const std::string& load : loads)
        if (!present(load)) return load;
    return "";
}

}  // namespace dewl::verify
