// OpenSTA on dewl's written views
#include "verify/sta.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <filesystem>
#include <functional>
#include <iostream>
#include <mutex>
#include <regex>
#include <set>
#include <sstream>

#include "timing/models.hpp"
#include "util/error.hpp"
#include "util/text.hpp"
#include "util/files.hpp"
#include "verify/histogram.hpp"

namespace dewl::verify {

namespace {

// A whole word that reads as a finite number, or an error
double readNumber(const std::string& text, const std::string& where) {
    const char* start = text.c_str();
    char* end = nullptr;
    double value = std::strtod(start, &end);
    if (text.empty() || end != start + text.size() || !std::isfinite(value))
        throw Error(where + ": '" + text + "' is not a number");
    return value;
}

bool startsWith(const std::string& text, const std::string& prefix) { return text.rfind(prefix, 0) == 0; }

std::string trimmed(const std::string& text) {
    size_t first = text.find_first_not_of(" \t\r\n");
    if (first == std::string::npos) return "";
    return text.substr(first, text.find_last_not_of(" \t\r\n") - first + 1);
}

std::string shellQuote(const std::string& text) {
    std::string quoted = "'";
    for (char c : text) quoted += c == '\'' ? std::string("'\\''") : std::string(1, c);
    return quoted + "'";
}

std::string format(const char* pattern, double value) {
    char text[64];
    std::snprintf(text, sizeof text, pattern, value);
    return text;
}

std::string absolute(const std::string& path) { return std::filesystem::absolute(path).lexically_normal().string(); }

// Load pin of a cell instance as OpenSTA names it
std::string pinName(const std::string& instance, const std::string& pin) { return instance + "/" + pin; }

}  // namespace

const StaPoint& StaPath::at(const std::string& pin, const std::string& where) const {
    for (const StaPoint& point : points)
        if (point.pin == pin) return point;
    throw Error(where + ": the path from " + startpoint + " to " + endpoint + " does not pass " + pin);
}

std::vector<std::string> staComplaints(const std::string& text) {
    static const std::regex complaint(R"(^\s*(Warning|Error)\b)");
    std::vector<std::string> lines;
    std::istringstream stream(text);
    std::string line;
    while (std::getline(stream, line))
        if (std::regex_search(line, complaint)) lines.push_back(trimmed(line));
    return lines;
}

std::vector<StaPath> parseReportChecks(const std::string& text, const std::string& where) {
    std::vector<StaPath> paths;
    std::istringstream stream(text);
    std::string line;
    int lineNumber = 0;
    bool open = false;
    bool inPoints = false;
    while (std::getline(stream, line)) {
        ++lineNumber;
        std::string at = where + ":" + std::to_string(lineNumber);
        std::string content = trimmed(line);
        if (content == "No paths found.") throw Error(at + ": report_checks found no path");

        // Start a path at its startpoint and name its end
        if (startsWith(content, "Startpoint:")) {
            if (open) throw Error(at + ": path from " + paths.back().startpoint + " has no arrival line");
            std::vector<std::string> parts = splitWords(content);
            if (parts.size() < 2) throw Error(at + ": startpoint without a name");
            paths.emplace_back();
            paths.back().startpoint = parts[1];
            open = true;
            inPoints = false;
            continue;
        }
        if (!open) continue;
        StaPath& path = paths.back();
        if (startsWith(content, "Endpoint:")) {
            std::vector<std::string> parts = splitWords(content);
            if (parts.size() < 2) throw Error(at + ": endpoint without a name");
            path.endpoint = parts[1];
            continue;
        }
        if (startsWith(content, "---")) {
            inPoints = true;
            continue;
        }
        if (!inPoints) continue;

        // Close the path at its arrival time
        if (content.size() > 17 && content.compare(content.size() - 17, 17, "data arrival time") == 0) {
            std::vector<std::string> parts = splitWords(content);
            if (parts.size() != 4) throw Error(at + ": arrival line '" + content + "' does not read");
            path.arrival = readNumber(parts[0], at) * 1e-9;
            if (path.points.empty()) throw Error(at + ": path to " + path.endpoint + " lists no pin");
            if (path.endpoint.empty()) throw Error(at + ": path without an endpoint");
            if (std::fabs(path.points.back().time - path.arrival) > 1e-15)
                throw Error(at + ": arrival of " + path.endpoint + " differs from its last pin");
            path.inputRising = path.points.front().rising;
            open = false;
            inPoints = false;
            continue;
        }

        // Keep every pin with an edge mark: numbers, then ^ or v, then the pin and its cell
        std::vector<std::string> parts = splitWords(content);
        auto mark = std::find_if(parts.begin(), parts.end(),
                                 [](const std::string& word) { return word == "^" || word == "v"; });
        if (mark == parts.end()) continue;
        size_t index = static_cast<size_t>(mark - parts.begin());
        if (index < 2 || index + 1 >= parts.size()) throw Error(at + ": pin line '" + content + "' does not read");
        StaPoint point;
        point.rising = *mark == "^";
        point.time = readNumber(parts[index - 1], at) * 1e-9;
        point.delay = readNumber(parts[index - 2], at) * 1e-9;
        point.pin = parts[index + 1];
        if (point.pin == "input" || point.pin == "output") continue;
        path.points.push_back(point);
    }
    if (open) throw Error(where + ": path from " + paths.back().startpoint + " has no arrival line");
    return paths;
}

const StaPath& findPath(const std::vector<StaPath>& paths, const std::string& endpoint, bool inputRising,
                        const std::string& where) {
    const StaPath* found = nullptr;
    for (const StaPath& path : paths) {
        if (path.startpoint != "in" || path.endpoint != endpoint || path.inputRising != inputRising) continue;
        if (found) throw Error(where + ": two paths from in " + edgeName(inputRising) + " to " + endpoint);
        found = &path;
    }
    if (!found) throw Error(where + ": no path from in " + edgeName(inputRising) + " to " + endpoint);
    return *found;
}

std::map<std::string, StaNetCaps> parseReportNet(const std::string& text, const std::string& where) {
    static const std::regex range(R"(^([0-9]+(?:\.([0-9]+))?)(?:-([0-9]+(?:\.[0-9]+)?))?$)");
    std::map<std::string, StaNetCaps> nets;
    std::istringstream stream(text);
    std::string line;
    int lineNumber = 0;
    StaNetCaps* current = nullptr;
    bool wireSeen = false;
    auto close = [&](const std::string& at) {
        if (current && !wireSeen) throw Error(at + ": report_net of " + current->net + " has no wire capacitance");
    };
    while (std::getline(stream, line)) {
        ++lineNumber;
        std::string at = where + ":" + std::to_string(lineNumber);
        std::string content = trimmed(line);
        if (startsWith(content, "Net ")) {
            close(at);
            std::vector<std::string> parts = splitWords(content);
            if (parts.size() != 2) throw Error(at + ": net line '" + content + "' does not read");
            if (nets.count(parts[1])) throw Error(at + ": net " + parts[1] + " is reported twice");
            current = &nets[parts[1]];
            current->net = parts[1];
            wireSeen = false;
            continue;
        }
        if (!current) continue;
        bool wire = startsWith(content, "Wire capacitance:");
        bool pin = startsWith(content, "Pin capacitance:");
        if (!wire && !pin) continue;
        std::string value = trimmed(content.substr(content.find(':') + 1));
        std::smatch match;
        if (!std::regex_match(value, match, range))
            throw Error(at + ": capacitance '" + value + "' does not read");
        double low = readNumber(match[1].str(), at) * 1e-12;
        double high = match[3].matched ? readNumber(match[3].str(), at) * 1e-12 : low;
        if (wire) {
            current->wireMin = low;
            current->wireMax = high;
            current->resolution = std::pow(10.0, -static_cast<double>(match[2].length())) * 1e-12;
            wireSeen = true;
        } else {
            current->pinMin = low;
            current->pinMax = high;
        }
    }
    close(where);
    return nets;
}

std::vector<StaLoadRc> parseRcQuery(const std::string& text, const std::string& where) {
    std::vector<StaLoadRc> loads;
    std::istringstream stream(text);
    std::string line;
    int lineNumber = 0;
    while (std::getline(stream, line)) {
        ++lineNumber;
        std::vector<std::string> parts = splitWords(line);
        if (parts.empty() || parts[0] != "dewl_rc") continue;
        std::string at = where + ":" + std::to_string(lineNumber);
        if (parts.size() != 8) throw Error(at + ": query line '" + trimmed(line) + "' needs 8 fields");
        StaLoadRc load;
        load.net = parts[1];
        load.pin = parts[2];
        load.wire = readNumber(parts[3], at);
        load.pinMin = readNumber(parts[4], at);
        load.pinMax = readNumber(parts[5], at);
        load.elmoreRise = readNumber(parts[6], at);
        load.elmoreFall = readNumber(parts[7], at);
        for (double value : {load.wire, load.pinMin, load.pinMax, load.elmoreRise, load.elmoreFall})
            if (!(value > 0.0)) throw Error(at + ": query values of " + load.pin + " must be positive");
        if (load.pinMin > load.pinMax) throw Error(at + ": pin capacitance range of " + load.net + " runs backwards");
        loads.push_back(load);
    }
    if (loads.empty()) throw Error(where + ": no dewl_rc line");
    return loads;
}

double elmoreResistance(const StaLoadRc& load, const std::string& where) {
    double high = std::max(load.elmoreRise, load.elmoreFall) / (0.5 * load.wire + load.pinMax);
    double low = std::min(load.elmoreRise, load.elmoreFall) / (0.5 * load.wire + load.pinMin);
    if (std::fabs(high - low) > kElmoreAgreement * high)
        throw Error(where + ": Elmore delays of " + load.net + " at " + load.pin + " give " + format("%.6g", low) +
                    " and " + format("%.6g", high) + " ohm, not one pi ladder");
    return 0.5 * (high + low);
}

double signedPct(double value, double base) {
    if (!std::isfinite(value) || !std::isfinite(base)) throw Error("error: a value is not finite");
    if (!(std::fabs(base) > 0.0)) throw Error("error: the base is zero");
    return 100.0 * (value - base) / std::fabs(base);
}

double errorPct(double value, double base) { return std::fabs(signedPct(value, base)); }

double worstPct(const std::vector<StaComparison>& rows, const std::string& figure, std::string* where) {
    Worst worst;
    for (const StaComparison& row : rows) worst.consider(row.pct(), row.what);
    if (worst.empty()) throw Error(figure + ": nothing was compared");
    if (where) *where = worst.what();
    return worst.value();
}

std::vector<std::string> missesPast(const std::vector<StaComparison>& rows, double bound, const std::string& unit) {
    std::vector<std::string> misses;
    for (const StaComparison& row : rows) {
        if (!(row.pct() > bound)) continue;
        char text[160];
        std::snprintf(text, sizeof text, ": %.4g against %.4g %s, off by %.3f %%", row.value, row.base,
                      unit.c_str(), row.pct());
        misses.push_back(row.what + text);
    }
    return misses;
}

std::vector<HeldOutNet> staNets(const std::vector<HeldOutNet>& nets) {
    std::vector<HeldOutNet> chosen;
    std::set<std::string> seen;
    for (const HeldOutNet& net : nets) {
        bool oneCell = std::all_of(net.loads.begin(), net.loads.end(), [&](const timing::Load& load) {
            return load.cell == net.loads.front().cell && load.pin == net.loads.front().pin;
        });
        if (!oneCell) continue;
        if (seen.insert(net.driver + " " + net.pin + " " + net.layer).second) chosen.push_back(net);
    }
    return chosen;
}

StaCase staCase(const HeldOutNet& net) {
    StaCase item;
    item.name = net.name;
    item.top = "dewl_net";
    item.inputSlew = net.inputSlew;
    int count = 0;
    for (const timing::Load& load : net.loads) count += load.count;
    item.dewlArguments = {"net",
                          "--driver", net.driver,
                          "--pin", net.pin,
                          "--layer", net.layer,
                          "--length", format("%.17g", net.lengthUm) + "um",
                          "--load", net.loads.front().cell,
                          "--loads", std::to_string(count),
                          "--load-pin", net.loads.front().pin,
                          "--slew", format("%.17g", net.inputSlew * 1e12) + "ps",
                          "--load-output", format("%.17g", net.loadOutput * 1e15) + "fF"};
    item.loadOutput = net.loadOutput;
    for (int k = 1; k <= count; ++k) {
        item.outputs.push_back("out_" + std::to_string(k));
        item.wireLoads.push_back(pinName("u_load_" + std::to_string(k), net.loads.front().pin));
    }
    item.stageInputs = {pinName("u_driver", net.pin)};
    item.stageLoads = {item.wireLoads.front()};
    item.wires = {"wire_1"};
    item.reference = referenceCase(net);
    item.reference.loadOutput = true;
    item.specs[1] = {netSpec(net, true)};
    item.specs[0] = {netSpec(net, false)};
    return item;
}

StaCase staCase(const PathCase& path) {
    StaCase item;
    item.name = path.name;
    item.isPath = true;
    item.top = "dewl_path";
    item.inputSlew = path.inputSlew;
    std::string cells, wires, pins;
    for (size_t k = 0; k < path.stages.size(); ++k) {
        const ReferenceStage& stage = path.stages[k];
        cells += stage.cell + ",";
        pins += stage.pin + ",";
        wires += (k ? "," : "") + stage.layer + ":" + format("%.17g", stage.lengthUm) + "um";
        std::string instance = "u_" + std::to_string(k + 1);
        std::string next = "u_" + std::to_string(k + 2);
        std::string nextPin = k + 1 < path.stages.size() ? path.stages[k + 1].pin : path.last.pin;
        item.stageInputs.push_back(pinName(instance, stage.pin));
        item.stageLoads.push_back(pinName(next, nextPin));
        item.wires.push_back("wire_" + std::to_string(k + 1));
    }
    cells += path.last.cell;
    pins += path.last.pin;
    item.dewlArguments = {"path",
                          "--cells", cells,
                          "--wires", wires,
                          "--pins", pins,
                          "--slew", format("%.17g", path.inputSlew * 1e12) + "ps",
                          "--load-output", format("%.17g", kOutputLoad * 1e15) + "fF"};
    item.outputs = {"out"};
    item.wireLoads = item.stageLoads;
    item.reference = pathReference(path);
    item.reference.loadOutput = true;
    item.specs[1] = pathSpecs(path, true);
    item.specs[0] = pathSpecs(path, false);
    return item;
}

void checkViews(const std::string& folder, const std::string& top) {
    for (const char* extension : {".v", ".spef", ".sdf"}) {
        std::string path = folder + "/" + top + std::string(extension);
        std::error_code code;
        if (!std::filesystem::is_regular_file(path, code)) throw Error(path + ": view is missing");
        if (std::filesystem::file_size(path, code) == 0 || code) throw Error(path + ": view is empty");
    }
}

std::string runOpenSta(const StaRun& run) {
    if (std::system("command -v sta >/dev/null 2>&1") != 0) throw Error("OpenSTA: sta is not on PATH");
    std::string command = "DEWL_LIBERTY=" + shellQuote(absolute(run.liberty)) +
                          " DEWL_DIR=" + shellQuote(absolute(run.folder)) + " DEWL_TOP=" + shellQuote(run.top) +
                          " DEWL_SLEW=" + format("%.17g", run.slew * 1e9) +
                          " DEWL_LOAD=" + format("%.17g", run.load * 1e12) +
                          " timeout 300 sta -no_init -exit " + shellQuote(run.script) + " > " +
                          shellQuote(run.log) + " 2>&1";
    int status = std::system(command.c_str());
    std::string text = readFile(run.log);
    if (status != 0) throw Error(run.log + ": OpenSTA failed on " + run.script + " (status " +
                                 std::to_string(status) + ")");
    std::vector<std::string> complaints = staComplaints(text);
    if (!complaints.empty())
        throw Error(run.log + ": OpenSTA complained on " + run.script + ": " + complaints.front() +
                    (complaints.size() > 1 ? " (and " + std::to_string(complaints.size() - 1) + " more)" : ""));
    return text;
}

namespace {

// Tcl of the bench's own: the delay calculator, then the view script, then the parasitics OpenSTA read
std::string wrapperScript(const std::string& script, const std::string& calculator, bool query) {
    std::string text = "# Written by dewl verify sta\n";
    if (!calculator.empty()) text += "set_delay_calculator " + calculator + "\n";
    text += "source " + absolute(script) + "\n";
    if (!query) return text;
    text += "set scene [sta::cmd_scene]\n"
            "foreach net [get_nets wire_*] {\n"
            "  set name [get_full_name $net]\n"
            "  set wire [$net wire_capacitance $scene max]\n"
            "  set pin_low [$net pin_capacitance $scene min]\n"
            "  set pin_high [$net pin_capacitance $scene max]\n"
            "  foreach driver [sta::net_driver_pins $net] {\n"
            "    foreach load [sta::net_load_pins $net] {\n"
            "      set rise [sta::find_elmore $driver $load rise max]\n"
            "      set fall [sta::find_elmore $driver $load fall max]\n"
            "      puts \"dewl_rc $name [get_full_name $load] $wire $pin_low $pin_high $rise $fall\"\n"
            "    }\n"
            "  }\n"
            "}\n";
    return text;
}

// What OpenSTA gave for one case
struct StaResult {
    std::vector<StaPath> spef;
    std::vector<StaPath> sdf;
    std::vector<StaPath> arnoldi;
    std::map<std::string, StaNetCaps> caps;
    std::vector<StaLoadRc> rc;
};

// Stage delays of one reported path: each stage's load pin less its switching input
std::vector<double> stageDelays(const StaPath& path, const StaCase& item, const std::string& where) {
    std::vector<double> delays;
    for (size_t k = 0; k < item.stageLoads.size(); ++k) {
        double start = k == 0 ? path.at("in", where).time : path.at(item.stageInputs[k], where).time;
        delays.push_back(path.at(item.stageLoads[k], where).time - start);
    }
    return delays;
}

std::string signedText(double value) { return format("%+.3f", value); }

}  // namespace

void runStaBench(const StaOptions& options, std::ostream& out) {
    BenchInputs inputs = benchInputs();
    std::string modelsDir = options.models.empty() ? "build/lib/" + inputs.corner : options.models;
    std::string liberty = modelsDir + "/dewl_lpflow_" + inputs.corner + ".lib";
    readFile(liberty);
    readFile(options.spefScript);
    readFile(options.sdfScript);
    timing::Models models = timing::Models::load(modelsDir, inputs.corner);

    // Cases: the chosen nets, then every path
    std::vector<StaCase> cases;
    for (const HeldOutNet& net : staNets(readNetCases(options.nets))) cases.push_back(staCase(net));
    size_t netCount = cases.size();
    for (const PathCase& path : readPathCases(options.paths)) cases.push_back(staCase(path));
    std::cerr << "sta: " << netCount << " nets and " << cases.size() - netCount << " paths at corner "
              << inputs.corner << ", models from " << modelsDir << "\n";

    // Time every case and edge in dewl
    std::vector<std::vector<timing::NetResult>> predicted(2 * cases.size());
    for (size_t i = 0; i < cases.size(); ++i) {
        for (bool rising : {true, false}) {
            std::vector<timing::NetResult>& stages = predicted[2 * i + (rising ? 0 : 1)];
            const std::vector<timing::NetSpec>& specs = cases[i].specs[rising ? 1 : 0];
            if (cases[i].isPath) stages = timing::timePath(models, specs).results;
            else stages = {timing::timeNet(models, specs.front())};
        }
    }

    // Write the views with the dewl binary and run OpenSTA on them
    std::string dewl = std::filesystem::read_symlink("/proc/self/exe").string();
    std::vector<StaResult> results(cases.size());
    for (size_t i = 0; i < cases.size(); ++i) {
        const StaCase& item = cases[i];
        std::string folder = inputs.folder + "/sta/" + item.name;
        std::string views = folder + "/views";
        makeFolders(views);
        std::string command = shellQuote(dewl);
        for (const std::string& argument : item.dewlArguments) command += " " + shellQuote(argument);
        command += " --corner " + shellQuote(inputs.corner) + " --lib " + shellQuote(modelsDir) + " --out " +
                   shellQuote(views) + " > " + shellQuote(folder + "/dewl.log") + " 2>&1";
        if (std::system(command.c_str()) != 0)
            throw Error(folder + "/dewl.log: dewl " + item.dewlArguments.front() + " failed for " + item.name);
        checkViews(views, item.top);

        StaRun run{options.spefScript, liberty, views, item.top, item.inputSlew, item.loadOutput, folder + "/spef.log"};
        std::string spefText = runOpenSta(run);
        results[i].spef = parseReportChecks(spefText, run.log);
        results[i].caps = parseReportNet(spefText, run.log);

        run.script = options.sdfScript;
        run.log = folder + "/sdf.log";
        results[i].sdf = parseReportChecks(runOpenSta(run), run.log);

        run.script = folder + "/arnoldi.tcl";
        run.log = folder + "/arnoldi.log";
        writeFileAtomic(run.script, wrapperScript(options.spefScript, "arnoldi", false));
        results[i].arnoldi = parseReportChecks(runOpenSta(run), run.log);

        run.script = folder + "/parasitics.tcl";
        run.log = folder + "/parasitics.log";
        writeFileAtomic(run.script, wrapperScript(options.spefScript, "", true));
        results[i].rc = parseRcQuery(runOpenSta(run), run.log);
        std::cerr << "sta: [" << i + 1 << "/" << cases.size() << "] " << item.name << " written and timed\n";
    }

    // Simulate each case at transistor level
    std::vector<ReferenceResult> references(cases.size());
    std::mutex lock;
    size_t finished = 0;
    std::vector<std::function<void()>> jobs;
    for (size_t i = 0; i < cases.size(); ++i) {
        jobs.push_back([&, i]() {
            const StaCase& item = cases[i];
            references[i] = runReference(item.reference, inputs, item.isPath ? "ref_path" : "ref_net",
                                         inputs.folder + "/sta/" + item.name + "/reference");
            std::lock_guard<std::mutex> guard(lock);
            std::cerr << "sta: [" << ++finished << "/" << cases.size() << "] " << item.name << " simulated\n";
        });
    }
    spice::runAll(jobs, options.jobs);

    // Compare every case and edge
    std::vector<StaComparison> spefRows, sdfRows, rcRows, arnoldiRows, stageRows, arnoldiStageRows;
    std::vector<size_t> portRows;  // the row of each case and edge that the table shows
    char line[256];
    out << "OpenSTA " << "on dewl's Liberty and written views at corner " << inputs.corner << "\n"
        << "The SPEF route is timed to each output port, the load cell's own output on "
        << format("%.1f fF", kOutputLoad * 1e15) << ", and compared with\n"
        << "ngspice at that cell's output. The SDF route is timed to each stage's load pin and compared with dewl's\n"
        << "own arrival there, because the load cell past the last pin has no SDF entry.\n\n";
    out << "Delay to the output port (ps), the worst of several equal ports shown, every port gated\n";
    std::snprintf(line, sizeof line, "%-40s %-4s %-11s %10s %10s %10s %10s\n", "case", "in", "port", "ngspice",
                  "spef", "arnoldi", "error %");
    out << line;
    for (size_t i = 0; i < cases.size(); ++i) {
        const StaCase& item = cases[i];
        std::string folder = inputs.folder + "/sta/" + item.name;
        for (bool rising : {true, false}) {
            const ReferenceEdge& reference = rising ? references[i].rise : references[i].fall;
            const std::vector<timing::NetResult>& stages = predicted[2 * i + (rising ? 0 : 1)];
            std::string what = item.name + " " + edgeName(rising);

            // Output ports against the load cell's output in ngspice, one table row for the worst port
            size_t shown = spefRows.size();
            for (const std::string& port : item.outputs) {
                const StaPath& spef = findPath(results[i].spef, port, rising, folder + "/spef.log");
                const StaPath& arnoldi = findPath(results[i].arnoldi, port, rising, folder + "/arnoldi.log");
                spefRows.push_back({what + " at " + port, spef.arrival, reference.loadOutput});
                arnoldiRows.push_back({what + " at " + port, arnoldi.arrival, reference.loadOutput});
                if (spefRows.back().pct() > spefRows[shown].pct()) shown = spefRows.size() - 1;
            }
            portRows.push_back(shown);
            std::string port = spefRows[shown].what.substr(what.size() + 4);
            if (item.outputs.size() > 1) port += " of " + std::to_string(item.outputs.size());
            std::snprintf(line, sizeof line, "%-40s %-4s %-11s %10.2f %10.2f %10.2f %10.3f\n", item.name.c_str(),
                          edgeName(rising).c_str(), port.c_str(), reference.loadOutput * 1e12,
                          spefRows[shown].value * 1e12, arnoldiRows[shown].value * 1e12, spefRows[shown].pct());
            out << line;

            // Each stage's load pin: SDF arrivals and SPEF stage delays against dewl's
            const StaPath& sdf = findPath(results[i].sdf, item.outputs.front(), rising, folder + "/sdf.log");
            const StaPath& spef = findPath(results[i].spef, item.outputs.front(), rising, folder + "/spef.log");
            const StaPath& arnoldi = findPath(results[i].arnoldi, item.outputs.front(), rising,
                                              folder + "/arnoldi.log");
            std::vector<double> spefStages = stageDelays(spef, item, folder + "/spef.log");
            std::vector<double> arnoldiStages = stageDelays(arnoldi, item, folder + "/arnoldi.log");
            double arrival = 0.0;
            for (size_t k = 0; k < stages.size(); ++k) {
                std::string stage = what + " stage " + std::to_string(k + 1);
                arrival += stages[k].edge.delay;
                sdfRows.push_back({stage + " at " + item.stageLoads[k],
                                   sdf.at(item.stageLoads[k], folder + "/sdf.log").time, arrival});
                stageRows.push_back({stage, spefStages.at(k), stages[k].edge.delay});
                arnoldiStageRows.push_back({stage, arnoldiStages.at(k), stages[k].edge.delay});
            }
        }

        // Wire R and C as OpenSTA read them against dewl's
        const std::vector<timing::NetResult>& stages = predicted[2 * i];
        for (size_t k = 0; k < item.wires.size(); ++k) {
            const std::string& wire = item.wires[k];
            std::string where = folder + "/parasitics.log";
            auto caps = results[i].caps.find(wire);
            if (caps == results[i].caps.end()) throw Error(folder + "/spef.log: no report_net of " + wire);
            size_t loads = 0;
            for (const StaLoadRc& load : results[i].rc) {
                if (load.net != wire) continue;
                ++loads;
                if (std::fabs(caps->second.wireMax - load.wire) > caps->second.resolution)
                    throw Error(where + ": wire capacitance of " + wire + " differs from its report_net");
                rcRows.push_back({item.name + " " + wire + " R at " + load.pin, elmoreResistance(load, where),
                                  stages[k].wireResistance});
            }
            if (loads == 0) throw Error(folder + "/parasitics.log: no load pin of " + wire);
            const StaLoadRc& first =
                *std::find_if(results[i].rc.begin(), results[i].rc.end(),
                              [&](const StaLoadRc& load) { return load.net == wire; });
            rcRows.push_back({item.name + " " + wire + " C", first.wire, stages[k].wireCapacitance});
        }
    }

    // Stage delays of the SPEF route against dewl's, not gated
    out << "\nStage delays to each load pin, OpenSTA with the SPEF against dewl's own (compared, not gated)\n";
    std::snprintf(line, sizeof line, "%-52s %10s %10s %10s %10s %10s\n", "stage", "dewl", "default", "diff %",
                  "arnoldi", "diff %");
    out << line;
    Histogram stageDefault(-10.0, 10.0, 10);
    Histogram stageArnoldi(-10.0, 10.0, 10);
    for (size_t k = 0; k < stageRows.size(); ++k) {
        double difference = signedPct(stageRows[k].value, stageRows[k].base);
        double arnoldiDifference = signedPct(arnoldiStageRows[k].value, arnoldiStageRows[k].base);
        stageDefault.add(difference);
        stageArnoldi.add(arnoldiDifference);
        std::snprintf(line, sizeof line, "%-52s %10.2f %10.2f %10s %10.2f %10s\n", stageRows[k].what.c_str(),
                      stageRows[k].base * 1e12, stageRows[k].value * 1e12, signedText(difference).c_str(),
                      arnoldiStageRows[k].value * 1e12, signedText(arnoldiDifference).c_str());
        out << line;
    }
    out << "\n" << stageDefault.render("Stage delay, (OpenSTA default calculator - dewl) / dewl, %");
    out << "\n" << stageArnoldi.render("Stage delay, (OpenSTA arnoldi - dewl) / dewl, %");

    // Whole delays against ngspice, both calculators
    Histogram portDefault(-10.0, 10.0, 10);
    Histogram portArnoldi(-10.0, 10.0, 10);
    for (size_t row : portRows) {
        portDefault.add(signedPct(spefRows[row].value, spefRows[row].base));
        portArnoldi.add(signedPct(arnoldiRows[row].value, arnoldiRows[row].base));
    }
    out << "\n" << portDefault.render("Delay to the output port, (OpenSTA default calculator - ngspice) / ngspice, %");
    out << "\n" << portArnoldi.render("Delay to the output port, (OpenSTA arnoldi - ngspice) / ngspice, %");

    // Misses by figure
    std::vector<std::string> misses;
    for (const std::string& miss : missesPast(spefRows, kSpefDelayBound, "s")) misses.push_back("spef delay, " + miss);
    for (const std::string& miss : missesPast(sdfRows, kSdfDelayBound, "s")) misses.push_back("sdf delay, " + miss);
    for (const std::string& miss : missesPast(rcRows, kRcBound, "ohm or F")) misses.push_back("spef rc, " + miss);
    out << "\nMisses past the bounds (" << format("%.0f %%", kSpefDelayBound) << ", "
        << format("%.1f %%", kSdfDelayBound) << ", " << format("%.1f %%", kRcBound) << "): " << misses.size() << "\n";
    for (const std::string& miss : misses) out << "  miss: " << miss << "\n";

    // Figures
    std::string spefWorst, sdfWorst, rcWorst, arnoldiWorst, stageWorst, arnoldiStageWorst;
    double spefFigure = worstPct(spefRows, "spef_delay_error_pct", &spefWorst);
    double sdfFigure = worstPct(sdfRows, "sdf_delay_error_pct", &sdfWorst);
    double rcFigure = worstPct(rcRows, "spef_rc_error_pct", &rcWorst);
    double arnoldiFigure = worstPct(arnoldiRows, "arnoldi_delay_error_pct", &arnoldiWorst);
    double stageFigure = worstPct(stageRows, "spef_stage_diff_pct", &stageWorst);
    double arnoldiStageFigure = worstPct(arnoldiStageRows, "arnoldi_stage_diff_pct", &arnoldiStageWorst);
    out << "Worst SPEF delay: " << spefWorst << ". Worst SDF delay: " << sdfWorst << ". Worst R or C: " << rcWorst
        << ".\nWorst arnoldi delay: " << arnoldiWorst << ". Worst stage against dewl: " << stageWorst
        << " (default), " << arnoldiStageWorst << " (arnoldi).\n\n";
    out << "arnoldi_delay_error_pct = " << format("%.3f", arnoldiFigure) << "\n";
    out << "spef_stage_diff_pct = " << format("%.3f", stageFigure) << "\n";
    out << "arnoldi_stage_diff_pct = " << format("%.3f", arnoldiStageFigure) << "\n";
    out << "spef_delay_error_pct = " << format("%.3f", spefFigure) << "\n";
    out << "sdf_delay_error_pct = " << format("%.5f", sdfFigure) << "\n";
    out << "spef_rc_error_pct = " << format("%.6f", rcFigure) << "\n";
}

}  // namespace dewl::verify
