// Held-out nets against transistor level
#include "verify/nets.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <fstream>
#include <functional>
#include <iostream>
#include <map>
#include <mutex>
#include <set>
#include <sstream>
#include <tuple>

#include "kit/cells.hpp"
#include "model/driver.hpp"
#include "timing/models.hpp"
#include "util/error.hpp"
#include "util/units.hpp"
#include "verify/histogram.hpp"

namespace dewl::verify {

namespace {

std::string trim(const std::string& text) {
    size_t first = text.find_first_not_of(" \t\r\n");
    if (first == std::string::npos) return "";
    size_t last = text.find_last_not_of(" \t\r\n");
    return text.substr(first, last - first + 1);
}

std::vector<std::string> split(const std::string& text, char separator) {
    std::vector<std::string> parts;
    std::string part;
    std::istringstream stream(text);
    while (std::getline(stream, part, separator)) parts.push_back(trim(part));
    if (!text.empty() && text.back() == separator) parts.push_back("");
    return parts;
}

bool nearlyEqual(double a, double b) {
    return std::fabs(a - b) <= kEqualShare * std::max(std::fabs(a), std::fabs(b));
}

std::string format(const char* pattern, double value) {
    char text[64];
    std::snprintf(text, sizeof text, pattern, value);
    return text;
}

std::string femto(double farad) { return format("%.2f fF", farad * 1e15); }
std::string pico(double second) { return format("%.1f ps", second * 1e12); }
std::string ohms(double ohm) { return format("%.1f ohm", ohm); }

}  // namespace

std::string edgeName(bool inputRising) { return inputRising ? "rise" : "fall"; }

double positive(const std::string& text, const std::string& what) {
    double value = parseNumber(text, what);
    if (!(value > 0.0) || !std::isfinite(value)) throw Error(what + ": '" + text + "' must be a positive number");
    return value;
}

std::vector<CsvRow> readCsv(const std::string& path, const std::vector<std::string>& header) {
    std::ifstream in(path);
    if (!in) throw Error(path + ": cannot be read");
    std::vector<CsvRow> rows;
    bool headerSeen = false;
    std::string text;
    int line = 0;
    while (std::getline(in, text)) {
        ++line;
        std::string content = trim(text);
        if (content.empty() || content[0] == '#') continue;
        std::vector<std::string> fields = split(content, ',');
        std::string where = path + ":" + std::to_string(line);
        if (!headerSeen) {
            if (fields != header) {
                std::string expected;
                for (const std::string& name : header) expected += (expected.empty() ? "" : ",") + name;
                throw Error(where + ": header must be '" + expected + "'");
            }
            headerSeen = true;
            continue;
        }
        if (fields.size() != header.size())
            throw Error(where + ": " + std::to_string(fields.size()) + " fields, expected " +
                        std::to_string(header.size()));
        rows.push_back({line, fields});
    }
    if (!headerSeen) throw Error(path + ": no header line");
    if (rows.empty()) throw Error(path + ": no rows");
    return rows;
}

std::vector<timing::Load> parseLoads(const std::string& text, const std::string& where) {
    std::vector<timing::Load> loads;
    for (const std::string& term : split(text, '+')) {
        timing::Load load;
        size_t slash = term.find('/');
        if (slash == std::string::npos || slash == 0)
            throw Error(where + ": load '" + term + "' is not CELL/PIN*COUNT");
        load.cell = term.substr(0, slash);
        std::string rest = term.substr(slash + 1);
        size_t star = rest.find('*');
        load.pin = rest.substr(0, star);
        if (star != std::string::npos) {
            double count = parseNumber(rest.substr(star + 1), where + ": load count");
            if (count < 1 || count > 64 || count != std::floor(count))
                throw Error(where + ": load count in '" + term + "' must be a whole number from 1 to 64");
            load.count = static_cast<int>(count);
        }
        if (load.pin.empty()) throw Error(where + ": load '" + term + "' names no pin");
        if (!hasReferenceLoad(load.cell, load.pin))
            throw Error(where + ": no reference load for " + load.cell + " pin " + load.pin);
        loads.push_back(load);
    }
    if (loads.empty()) throw Error(where + ": no loads");
    return loads;
}

std::vector<HeldOutNet> readNetCases(const std::string& path) {
    std::vector<HeldOutNet> nets;
    std::set<std::string> names;
    for (const CsvRow& row :
         readCsv(path, {"name", "driver", "pin", "layer", "length_um", "loads", "input_slew_ps", "knot",
                        "load_output_ff"})) {
        std::string where = path + ":" + std::to_string(row.line);
        HeldOutNet net;
        net.name = row.fields[0];
        net.driver = row.fields[1];
        net.pin = row.fields[2];
        net.layer = row.fields[3];
        if (net.name.empty()) throw Error(where + ": empty name");
        if (!names.insert(net.name).second) throw Error(where + ": net '" + net.name + "' is listed twice");
        referenceArc(net.driver, net.pin);
        referenceWire(net.layer, "nom");
        net.lengthUm = positive(row.fields[4], where + ": length_um");
        net.loads = parseLoads(row.fields[5], where);
        net.inputSlew = positive(row.fields[6], where + ": input_slew_ps") * 1e-12;
        if (row.fields[7] != "apart" && row.fields[7] != "near")
            throw Error(where + ": knot '" + row.fields[7] + "' must be apart or near");
        net.nearKnot = row.fields[7] == "near";
        double output = parseNumber(row.fields[8], where + ": load_output_ff");
        if (!(output >= 0.0) || !std::isfinite(output))
            throw Error(where + ": load_output_ff '" + row.fields[8] + "' must be a capacitance that is not negative");
        net.loadOutput = output * 1e-15;
        nets.push_back(net);
    }
    return nets;
}

std::vector<FitNet> readFitNets(const std::string& path) {
    std::vector<FitNet> nets;
    for (const CsvRow& row : readCsv(path, {"driver", "layer", "length_um", "load_ff"})) {
        std::string where = path + ":" + std::to_string(row.line);
        FitNet net;
        net.driver = row.fields[0];
        net.layer = row.fields[1];
        net.lengthUm = positive(row.fields[2], where + ": length_um");
        net.load = positive(row.fields[3], where + ": load_ff") * 1e-15;
        nets.push_back(net);
    }
    return nets;
}

double errorBound(double reference) {
    if (!std::isfinite(reference)) throw Error("error bound: reference is not finite");
    return std::max(0.05 * std::fabs(reference), 2e-12);
}

double errorRatio(double predicted, double reference) {
    if (!std::isfinite(predicted)) throw Error("error ratio: prediction is not finite");
    return std::fabs(predicted - reference) / errorBound(reference);
}

void Worst::consider(double value, const std::string& what) {
    if (!std::isfinite(value)) throw Error("worst: value of " + what + " is not finite");
    if (seen_ && !(value > value_)) return;
    seen_ = true;
    value_ = value;
    what_ = what;
}

double Worst::value() const {
    if (!seen_) throw Error("worst: no values");
    return value_;
}

std::string KnotDistance::describe() const {
    std::string side = share < 0.0 ? " below " : " above ";
    return "wire resistance " + ohms(wire) + " lies " + format("%.1f %%", 100 * std::fabs(share)) + side + knot.what;
}

std::vector<KnotDistance> knotDistances(const HeldOutNet& net, const std::vector<FitNet>& fitNets,
                                        const timing::Models& models) {
    std::vector<Knot> knots;

    // Collect the knots of the net's arc, once each
    for (bool inputRising : {true, false}) {
        const timing::DriverTable& table = models.driver(net.driver, net.pin, inputRising);
        for (double resistance : table.wireResistances) {
            bool seen = false;
            for (const Knot& knot : knots) seen = seen || std::fabs(knot.resistance - resistance) <= 1e-9 * resistance;
            if (!seen) knots.push_back({resistance, "the driver model's " + net.pin + " knot at " + ohms(resistance)});
        }
    }

    // Add the wire of every fit net of the driver
    for (const FitNet& fit : fitNets) {
        if (fit.driver != net.driver) continue;
        double resistance = models.wire(fit.layer).ohmPerUm * fit.lengthUm;
        knots.push_back({resistance, "the fit net " + fit.layer + " " + format("%.0f um", fit.lengthUm) + " at " +
                                         ohms(resistance)});
    }
    if (knots.empty()) throw Error("net " + net.name + ": " + net.driver + " has no knot and no fit net");

    double wire = models.wire(net.layer).ohmPerUm * net.lengthUm;
    std::vector<KnotDistance> distances;
    for (const Knot& knot : knots) distances.push_back({wire, knot, (wire - knot.resistance) / knot.resistance});
    return distances;
}

KnotDistance nearestKnot(const HeldOutNet& net, const std::vector<FitNet>& fitNets, const timing::Models& models) {
    std::vector<KnotDistance> distances = knotDistances(net, fitNets, models);
    const KnotDistance* nearest = &distances.front();
    for (const KnotDistance& distance : distances)
        if (std::fabs(distance.share) < std::fabs(nearest->share)) nearest = &distance;
    return *nearest;
}

RunnableNets runnableNets(const std::vector<HeldOutNet>& nets, const std::function<bool(const std::string&)>& present,
                          const std::function<std::vector<std::string>(const std::string&)>& driverPins) {
    RunnableNets result;

    // Leave out each net that names a cell the library lacks
    std::vector<HeldOutNet> kept;
    for (const HeldOutNet& net : nets) {
        std::string missing = present(net.driver) ? "" : net.driver;
        for (const timing::Load& load : net.loads)
            if (missing.empty() && !present(load.cell)) missing = load.cell;
        if (missing.empty()) kept.push_back(net);
        else result.leftOut.push_back("net " + net.name + ": " + missing + " is not in the library");
    }

    // Leave out each driver that its remaining nets no longer cover
    std::map<std::string, std::vector<const HeldOutNet*>> byDriver;
    for (const HeldOutNet& net : kept) byDriver[net.driver].push_back(&net);
    std::set<std::string> short_;
    for (const auto& [driver, list] : byDriver) {
        std::set<std::string> layers, pins;
        for (const HeldOutNet* net : list) {
            layers.insert(net->layer);
            pins.insert(net->pin);
        }
        std::vector<std::string> reasons;
        if (list.size() < kDriverNets)
            reasons.push_back(std::to_string(list.size()) + " nets of the " + std::to_string(kDriverNets) + " needed");
        for (const char* layer : {"met1", "met2", "met3"})
            if (!layers.count(layer)) reasons.push_back("no net on " + std::string(layer));
        for (const std::string& pin : driverPins(driver))
            if (!pins.count(pin)) reasons.push_back("no net from pin " + pin);
        if (reasons.empty()) continue;
        std::string text = "driver " + driver + ":";
        for (size_t k = 0; k < reasons.size(); ++k) text += (k ? ", " : " ") + reasons[k];
        result.leftOut.push_back(text + ", so it is left out with its nets");
        short_.insert(driver);
    }
    for (const HeldOutNet& net : kept)
        if (!short_.count(net.driver)) result.nets.push_back(net);
    return result;
}

std::vector<std::string> heldOutBreaches(const std::vector<HeldOutNet>& nets, const std::vector<FitNet>& fitNets,
                                         const timing::Models& models) {
    std::vector<std::string> breaches;
    for (const HeldOutNet& net : nets) {
        std::string name = "net " + net.name;

        // Compare lengths with the fit nets
        for (const FitNet& fit : fitNets)
            if (nearlyEqual(net.lengthUm, fit.lengthUm))
                breaches.push_back(name + ": length " + format("%.1f um", net.lengthUm) + " equals fit length " +
                                   format("%.1f um", fit.lengthUm));

        // Hold the wire off every knot unless the net is marked near one
        try {
            if (net.nearKnot) {
                KnotDistance nearest = nearestKnot(net, fitNets, models);
                if (std::fabs(nearest.share) >= kKnotShare)
                    breaches.push_back(name + ": marked near a knot, but its " + nearest.describe() +
                                       ", the nearest");
            } else {
                for (const KnotDistance& distance : knotDistances(net, fitNets, models))
                    if (std::fabs(distance.share) < kKnotShare)
                        breaches.push_back(name + ": " + distance.describe() + ", within " +
                                           format("%.0f %%", 100 * kKnotShare));
            }
        } catch (const Error& error) {
            breaches.push_back(error.what());
        }

        for (bool inputRising : {true, false}) {
            std::string edge = name + " " + edgeName(inputRising);
            const timing::DriverTable& table = models.driver(net.driver, net.pin, inputRising);

            // Keep the wire inside the most resistive fit net
            double resistance = models.wire(net.layer).ohmPerUm * net.lengthUm;
            if (table.wireLimit > 0.0 && resistance > table.wireLimit)
                breaches.push_back(edge + ": wire resistance " + ohms(resistance) +
                                   " lies past the most resistive fit net at " + ohms(table.wireLimit));

            // Hold the input slew on the driver's axis
            if (table.slews.empty()) {
                breaches.push_back(edge + ": driver model has no slew axis");
            } else if (net.inputSlew < table.slews.front() || net.inputSlew > table.slews.back()) {
                breaches.push_back(edge + ": input slew " + pico(net.inputSlew) + " lies off the axis " +
                                   pico(table.slews.front()) + " to " + pico(table.slews.back()));
            }

            // Add up wire and pins as dewl sees them
            double wire = models.wire(net.layer).faradPerUm * net.lengthUm;
            double pins = 0.0;
            for (const timing::Load& load : net.loads)
                pins += load.count * models.pinCapacitance(load.cell, load.pin, table.outputRising);
            double total = wire + pins;
            double limit = models.maxCapacitance(net.driver);
            if (total > limit)
                breaches.push_back(edge + ": total capacitance " + femto(total) + " lies past max_capacitance " +
                                   femto(limit));

            // Compare loads with the fit nets
            for (const FitNet& fit : fitNets) {
                double fitTotal = models.wire(fit.layer).faradPerUm * fit.lengthUm + fit.load;
                if (nearlyEqual(total, fitTotal))
                    breaches.push_back(edge + ": total capacitance " + femto(total) + " equals a fit net's " +
                                       femto(fitTotal));
                if (nearlyEqual(total, fit.load) || nearlyEqual(pins, fit.load))
                    breaches.push_back(edge + ": load " + femto(pins) + " or total " + femto(total) +
                                       " equals the fit load " + femto(fit.load));
            }
        }
    }
    return breaches;
}

timing::NetSpec netSpec(const HeldOutNet& net, bool inputRising) {
    timing::NetSpec spec;
    spec.name = net.name;
    spec.driver = net.driver;
    spec.relatedPin = net.pin;
    spec.layer = net.layer;
    spec.lengthUm = net.lengthUm;
    spec.loads = net.loads;
    spec.inputSlew = net.inputSlew;
    spec.inputRising = inputRising;
    spec.loadOutput = net.loadOutput;
    return spec;
}

ReferenceCase referenceCase(const HeldOutNet& net) {
    ReferenceCase reference;
    reference.name = net.name;
    reference.stages = {{net.driver, net.pin, net.layer, net.lengthUm}};
    for (const timing::Load& load : net.loads) reference.loads.push_back({load.cell, load.pin, load.count});
    reference.inputSlew = net.inputSlew;
    reference.outputLoad = net.loadOutput;
    return reference;
}

std::vector<Playback> edgePlaybacks(const std::string& name, const timing::EdgeResult& edge, const std::string& layer,
                                    double lengthUm) {
    timing::LineDrive drives[kPlaybackParts] = {
        {edge.driverResistance, edge.source, edge.loadCapacitance}, edge.upperDrive, edge.settlingDrive};
    std::vector<Playback> playbacks;
    for (size_t part = 0; part < kPlaybackParts; ++part) {
        const timing::LineDrive& drive = drives[part];
        std::string what = name + " " + kPlaybackPartNames[part];
        if (drive.source.t.empty()) throw Error("nets: dewl gave no source for " + what);
        playbacks.push_back({what, edge.outputRising, drive.resistance, drive.source, layer, lengthUm, drive.load});
    }
    return playbacks;
}

AssembledPlayback assemblePlayback(const PlaybackEdge& first, const PlaybackEdge& second,
                                   const PlaybackEdge& settling) {
    double lowerPart = first.delay - first.lower;
    double upperPart = second.upper - second.delay;
    double settlingPart = settling.end - settling.upper;
    for (double part : {lowerPart, upperPart, settlingPart}) {
        if (!(part > 0.0) || !std::isfinite(part))
            throw Error("playback: a part's far end crosses its levels out of order");
    }

    AssembledPlayback edge;
    edge.delay = first.delay;
    edge.slew = lowerPart + upperPart;
    edge.farEndTail = first.delay + upperPart + settlingPart;
    edge.tail = model::inputTail(-lowerPart, upperPart, upperPart + settlingPart);
    return edge;
}

BudgetTerms playbackTerms(const std::vector<NetComparison>& rows) {
    BudgetTerms terms;
    auto share = [](double value, double base) { return std::fabs(value - base) / std::fabs(base); };
    for (const NetComparison& row : rows) {
        std::string what = row.net + " " + edgeName(row.inputRising);
        terms.driverDelay.consider(share(row.playbackDelay, row.referenceDelay), what);
        terms.driverSlew.consider(share(row.playbackSlew, row.referenceSlew), what);
        terms.driverTail.consider(share(row.playbackTail, row.referenceTail), what);
        terms.lineDelay.consider(share(row.predictedDelay, row.playbackDelay), what);
        terms.lineSlew.consider(share(row.predictedSlew, row.playbackSlew), what);
        terms.lineTail.consider(share(row.predictedTail, row.playbackTail), what);
    }
    return terms;
}

void printNetsReport(const NetsReport& report, std::ostream& out, bool withFigures) {
    if (report.rows.empty()) throw Error("nets: nothing was compared");

    // Table of every net and edge
    out << "Held-out nets at corner " << report.corner << ", dewl against transistor-level ngspice\n";
    char line[256];
    std::snprintf(line, sizeof line, "%-22s %-4s %9s %9s %9s %6s %9s %9s %9s %6s\n", "net", "in", "ngspice",
                  "model", "dewl", "ratio", "ngspice", "model", "dewl", "ratio");
    out << line;
    std::snprintf(line, sizeof line, "%-22s %-4s %36s %36s\n", "", "", "delay (ps)", "slew at load pin (ps)");
    out << line;
    Histogram delays(-1.5, 1.5, 12);
    Histogram slews(-1.5, 1.5, 12);
    Worst worstDelay;
    Worst worstSlew;
    Worst worstCell;
    std::map<std::string, std::pair<Worst, Worst>> byDriver;
    std::vector<std::string> misses;
    for (const NetComparison& row : report.rows) {
        std::snprintf(line, sizeof line, "%-22s %-4s %9.1f %9.1f %9.1f %6.2f %9.1f %9.1f %9.1f %6.2f\n",
                      row.net.c_str(), edgeName(row.inputRising).c_str(), row.referenceDelay * 1e12,
                      row.playbackDelay * 1e12, row.predictedDelay * 1e12, row.delayRatio(), row.referenceSlew * 1e12,
                      row.playbackSlew * 1e12, row.predictedSlew * 1e12, row.slewRatio());
        std::string text = line;
        if (row.nearKnot) text.insert(text.size() - 1, "  near a knot");
        out << text;
        delays.add((row.predictedDelay - row.referenceDelay) / errorBound(row.referenceDelay));
        slews.add((row.predictedSlew - row.referenceSlew) / errorBound(row.referenceSlew));
        std::string what = row.net + " " + edgeName(row.inputRising);
        worstDelay.consider(row.delayRatio(), what);
        worstSlew.consider(row.slewRatio(), what);
        worstCell.consider(errorRatio(row.predictedCellDelay, row.referenceCellDelay), what);
        auto& driver = byDriver[shortCellName(row.driver)];
        driver.first.consider(row.delayRatio(), what);
        driver.second.consider(row.slewRatio(), what);

        // Name each miss by cell, arc, net and corner
        std::string name = row.driver + " " + row.arc + ", input " + edgeName(row.inputRising) + ", net " + row.net +
                           ", corner " + report.corner;
        if (row.delayRatio() > 1.0)
            misses.push_back(name + ": delay " + format("%.2f", row.delayRatio()) + " of its bound (dewl " +
                             pico(row.predictedDelay) + ", ngspice " + pico(row.referenceDelay) + ")");
        if (row.slewRatio() > 1.0)
            misses.push_back(name + ": slew " + format("%.2f", row.slewRatio()) + " of its bound (dewl " +
                             pico(row.predictedSlew) + ", ngspice " + pico(row.referenceSlew) + ")");
    }

    // Signed errors as shares of the bound
    out << "\n" << delays.render("Delay error, (dewl - ngspice) / max(5 %, 2 ps)");
    out << "\n" << slews.render("Slew error, (dewl - ngspice) / max(5 %, 2 ps)");

    out << "\nMisses past the bound: " << misses.size() << "\n";
    for (const std::string& miss : misses) out << "  miss: " << miss << "\n";
    if (!report.nearKnots.empty()) {
        out << "Nets marked near a knot, timed and gated as the others: " << report.nearKnots.size() << "\n";
        for (const std::string& note : report.nearKnots) out << "  near a knot: " << note << "\n";
    }
    out << "Worst delay: " << worstDelay.what() << ". Worst slew: " << worstSlew.what()
        << ". Worst delay at the driver output: " << worstCell.what() << ".\n";

    // Tail ratios of every net and edge
    if (report.hasBudget) {
        out << "\nTail ratio (t90 - t80) / (t80 - t20) at the load pin\n";
        std::snprintf(line, sizeof line, "%-22s %-4s %9s %9s %9s\n", "net", "in", "ngspice", "model", "dewl");
        out << line;
        for (const NetComparison& row : report.rows) {
            std::snprintf(line, sizeof line, "%-22s %-4s %9.4f %9.4f %9.4f\n", row.net.c_str(),
                          edgeName(row.inputRising).c_str(), row.referenceTail, row.playbackTail, row.predictedTail);
            out << line;
        }
    }

    // Budget terms and figures
    out << "\n";
    if (!withFigures) {
        out << "Figures are withheld because some net edges were not timed.\n";
        return;
    }
    if (report.hasBudget) {
        const BudgetTerms& budget = report.budget;
        out << "Budget terms: the driver model is every line solve dewl times an edge with, played back in ngspice\n"
            << "on the reference wire and assembled as dewl assembles its own (the first receiver window's source\n"
            << "behind R_T for the delay and the slew below it, the second window's switched source for the slew\n"
            << "above it, and the source behind the settling resistance for the tail ratio). The line term is dewl\n"
            << "against that playback, the load pin term lumps the load cells of net " << budget.pinsNet << "\n"
            << "as dewl's pin capacitance, and table interpolation is not measured here.\n";
        for (const auto& [term, worst] : {std::pair{"driver model, delay", &budget.driverDelay},
                                          std::pair{"driver model, slew", &budget.driverSlew},
                                          std::pair{"driver model, tail", &budget.driverTail},
                                          std::pair{"line, delay", &budget.lineDelay},
                                          std::pair{"line, slew", &budget.lineSlew},
                                          std::pair{"line, tail", &budget.lineTail}}) {
            std::snprintf(line, sizeof line, "  %-20s %8.3f %%  worst on %s\n", term, worst->value() * 100,
                          worst->what().c_str());
            out << line;
        }
        out << "budget_driver_model_pct = " << format("%.3f", budget.driverDelay.value() * 100) << "\n";
        out << "budget_driver_model_slew_pct = " << format("%.3f", budget.driverSlew.value() * 100) << "\n";
        out << "budget_driver_model_tail_pct = " << format("%.3f", budget.driverTail.value() * 100) << "\n";
        out << "budget_line_pct = " << format("%.3f", budget.lineDelay.value() * 100) << "\n";
        out << "budget_line_slew_pct = " << format("%.3f", budget.lineSlew.value() * 100) << "\n";
        out << "budget_line_tail_pct = " << format("%.3f", budget.lineTail.value() * 100) << "\n";
        out << "budget_load_pins_pct = " << format("%.3f", report.budget.pins * 100) << "\n";
        out << "budget_load_pins_slew_pct = " << format("%.3f", report.budget.pinsSlew * 100) << "\n";
        out << "budget_crossing_ps = " << format("%.3f", report.budget.crossing * 1e12) << "\n";
        out << "budget_ladder_pct = " << format("%.4f", report.budget.ladder * 100) << "\n";
    }
    out << "cell_delay_error_ratio = " << format("%.4f", worstCell.value()) << "\n";
    out << "delay_error_ratio = " << format("%.4f", worstDelay.value()) << "\n";
    out << "slew_error_ratio = " << format("%.4f", worstSlew.value()) << "\n";

    // Each driver's own worst, for the library's table by cell
    for (const auto& [driver, worst] : byDriver) {
        out << driver << "_delay_error_ratio = " << format("%.4f", worst.first.value()) << "\n";
        out << driver << "_slew_error_ratio = " << format("%.4f", worst.second.value()) << "\n";
    }
}

void runNetsBench(const NetsOptions& options, std::ostream& out) {
    BenchInputs inputs = benchInputs();
    std::vector<HeldOutNet> nets = readNetCases(options.cases);
    std::vector<FitNet> fitNets = readFitNets(options.fitNets);
    std::string modelsDir = options.models.empty() ? "build/lib/" + inputs.corner : options.models;
    timing::Models models = timing::Models::load(modelsDir, inputs.corner);
    size_t marked = std::count_if(nets.begin(), nets.end(), [](const HeldOutNet& net) { return net.nearKnot; });
    std::cerr << "nets: " << nets.size() << " held-out nets (" << marked << " marked near a knot) at corner "
              << inputs.corner << ", models from " << modelsDir << "\n";

    // Leave out nets of cells the library lacks, and drivers that the rest no longer cover, each by name
    RunnableNets runnable = runnableNets(
        nets, [&](const std::string& cell) { return models.hasCell(cell); },
        [](const std::string& cell) {
            std::vector<std::string> pins;
            for (const kit::Arc& arc : kit::cell(cell).arcs) pins.push_back(arc.relatedPin);
            return pins;
        });
    for (const std::string& line : runnable.leftOut) out << "left out: " << line << "\n";
    if (runnable.nets.empty()) throw Error("nets: no held-out net of " + options.cases + " can run on " + modelsDir);
    nets = runnable.nets;

    // Refuse a set that breaks its own rules
    std::vector<std::string> breaches = heldOutBreaches(nets, fitNets, models);
    for (const std::string& breach : breaches) out << "breach: " << breach << "\n";
    if (!breaches.empty())
        throw Error("nets: " + std::to_string(breaches.size()) + " breaches of the held-out rules in " +
                    options.cases);

    // Predict every net and edge, keeping what could not be timed
    struct Predicted {
        size_t net = 0;
        bool inputRising = true;
        timing::NetResult result;
    };
    std::vector<Predicted> predictions;
    std::vector<std::string> failures;
    for (size_t i = 0; i < nets.size(); ++i) {
        for (bool inputRising : {true, false}) {
            try {
                predictions.push_back({i, inputRising, timing::timeNet(models, netSpec(nets[i], inputRising))});
            } catch (const Error& error) {
                failures.push_back(nets[i].name + " " + edgeName(inputRising) + ": " + error.what());
            }
        }
    }
    std::cerr << "nets: dewl timed " << predictions.size() << " of " << 2 * nets.size() << " net edges\n";

    // Play back every line solve of every edge that dewl timed, one deck per part
    std::vector<std::vector<Playback>> playbacks(kPlaybackParts);
    for (const Predicted& predicted : predictions) {
        const HeldOutNet& net = nets[predicted.net];
        std::vector<Playback> parts =
            edgePlaybacks(net.name + " " + edgeName(predicted.inputRising), predicted.result.edge, net.layer,
                          net.lengthUm);
        for (size_t part = 0; part < kPlaybackParts; ++part) playbacks[part].push_back(parts[part]);
    }

    // Lump the load cells of the net whose pins weigh most
    size_t pinsNet = 0;
    double pinsLumped = 0.0;
    double heaviest = -1.0;
    for (size_t i = 0; i < nets.size(); ++i) {
        double pins = 0.0;
        for (const timing::Load& load : nets[i].loads)
            pins += load.count * 0.5 *
                    (models.pinCapacitance(load.cell, load.pin, true) + models.pinCapacitance(load.cell, load.pin, false));
        double share = pins / (pins + models.wire(nets[i].layer).faradPerUm * nets[i].lengthUm);
        if (share > heaviest) {
            heaviest = share;
            pinsNet = i;
            pinsLumped = pins;
        }
    }

    // Simulate each net, and three more for the budget
    std::vector<ReferenceResult> references(nets.size());
    std::vector<std::vector<PlaybackEdge>> played(kPlaybackParts);
    ReferenceResult finer;
    ReferenceResult longer;
    ReferenceResult lumped;
    std::mutex lock;
    size_t finished = 0;
    size_t jobCount = nets.size() + 3 + (predictions.empty() ? 0 : kPlaybackParts);
    auto report = [&](const std::string& what) {
        std::lock_guard<std::mutex> guard(lock);
        std::cerr << "nets: [" << ++finished << "/" << jobCount << "] " << what << " simulated\n";
    };
    std::vector<std::function<void()>> jobs;
    for (size_t part = 0; part < kPlaybackParts && !predictions.empty(); ++part) {
        jobs.push_back([&, part]() {
            std::string name = kPlaybackPartNames[part];
            std::string folder = name;
            std::replace(folder.begin(), folder.end(), ' ', '_');
            played[part] = runPlayback(playbacks[part], inputs, inputs.folder + "/playback/" + folder);
            report("driver model playback, " + name);
        });
    }
    for (size_t i = 0; i < nets.size(); ++i) {
        jobs.push_back([&, i]() {
            ReferenceCase reference = referenceCase(nets[i]);
            reference.farTail = true;
            references[i] = runReference(reference, inputs, "ref_net", inputs.folder + "/nets/" + nets[i].name);
            report(nets[i].name);
        });
    }
    jobs.push_back([&]() {
        ReferenceCase reference = referenceCase(nets.front());
        reference.maxStep /= 4;
        finer = runReference(reference, inputs, "ref_net", inputs.folder + "/budget/step");
        report(nets.front().name + " at a quarter of the maximum step");
    });
    jobs.push_back([&]() {
        ReferenceCase reference = referenceCase(nets.front());
        reference.sections = 60;
        longer = runReference(reference, inputs, "ref_net", inputs.folder + "/budget/sections");
        report(nets.front().name + " on 60 sections");
    });
    jobs.push_back([&]() {
        ReferenceCase reference = referenceCase(nets[pinsNet]);
        reference.lumpedPins = pinsLumped;
        lumped = runReference(reference, inputs, "ref_net", inputs.folder + "/budget/pins");
        report(nets[pinsNet].name + " with lumped pins");
    });
    spice::runAll(jobs, options.jobs);

    // Pair predictions with references and playbacks
    NetsReport result;
    result.corner = inputs.corner;
    for (const HeldOutNet& net : nets)
        if (net.nearKnot) result.nearKnots.push_back(net.name + ", " + nearestKnot(net, fitNets, models).describe());
    for (size_t k = 0; k < predictions.size(); ++k) {
        const Predicted& predicted = predictions[k];
        const HeldOutNet& net = nets[predicted.net];
        const ReferenceEdge& reference =
            predicted.inputRising ? references[predicted.net].rise : references[predicted.net].fall;
        NetComparison row;
        row.net = net.name;
        row.nearKnot = net.nearKnot;
        row.driver = net.driver;
        row.arc = net.pin + " to " + referenceArc(net.driver, net.pin).output;
        row.inputRising = predicted.inputRising;
        row.predictedDelay = predicted.result.edge.delay;
        row.referenceDelay = reference.delay();
        row.predictedSlew = predicted.result.edge.slew;
        row.referenceSlew = reference.farSlew();
        row.predictedCellDelay = predicted.result.edge.cellDelay;
        row.referenceCellDelay = reference.cellDelay.front();
        row.predictedTail = predicted.result.edge.tail;
        row.referenceTail = reference.farTail();
        AssembledPlayback playback = assemblePlayback(played[0].at(k), played[1].at(k), played[2].at(k));
        row.playbackDelay = playback.delay;
        row.playbackSlew = playback.slew;
        row.playbackTail = playback.tail;
        result.rows.push_back(row);
    }
    result.budget = playbackTerms(result.rows);
    BudgetTerms& budget = result.budget;
    for (const auto& [base, finerEdge, longerEdge] :
         {std::tuple{references.front().rise, finer.rise, longer.rise},
          std::tuple{references.front().fall, finer.fall, longer.fall}}) {
        budget.crossing = std::max(budget.crossing, std::fabs(finerEdge.delay() - base.delay()));
        budget.ladder = std::max(budget.ladder, std::fabs(longerEdge.delay() - base.delay()) / std::fabs(base.delay()));
    }
    for (const auto& [base, lumpedEdge] :
         {std::pair{references[pinsNet].rise, lumped.rise}, std::pair{references[pinsNet].fall, lumped.fall}})
    {
        budget.pins = std::max(budget.pins, std::fabs(lumpedEdge.delay() - base.delay()) / std::fabs(base.delay()));
        budget.pinsSlew = std::max(budget.pinsSlew, std::fabs(lumpedEdge.farSlew() - base.farSlew()) / base.farSlew());
    }
    budget.pinsNet = nets[pinsNet].name;
    result.hasBudget = true;

    // Withhold the figures while any net edge is untimed, so a partial set never passes
    if (!failures.empty()) {
        if (!result.rows.empty()) printNetsReport(result, out, false);
        out << "\nNet edges dewl could not time: " << failures.size() << "\n";
        for (const std::string& failure : failures) out << "  failed: " << failure << "\n";
        throw Error("nets: dewl could not time " + std::to_string(failures.size()) + " net edges");
    }
    printNetsReport(result, out, true);
}

}  // namespace dewl::verify
