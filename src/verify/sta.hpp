// OpenSTA on dewl's written views
#pragma once

#include <iosfwd>
#include <map>
#include <string>
#include <vector>

#include "timing/net.hpp"
#include "verify/nets.hpp"
#include "verify/paths.hpp"
#include "verify/reference.hpp"

namespace dewl::verify {

// One pin of a reported path, times in seconds
struct StaPoint {
    std::string pin;
    bool rising = true;
    double delay = 0.0;
    double time = 0.0;
};

// One path of report_checks
struct StaPath {
    std::string startpoint;
    std::string endpoint;
    bool inputRising = true;  // edge at the startpoint
    std::vector<StaPoint> points;
    double arrival = 0.0;     // s

    // The point at PIN, or an error naming `where`
    const StaPoint& at(const std::string& pin, const std::string& where) const;
};

// Warning and error lines of an OpenSTA log
std::vector<std::string> staComplaints(const std::string& text);

// Every path of report_checks in TEXT, whose times are in ns. "No paths found", a path without its arrival line
// or a number that does not read is an error naming `where`.
std::vector<StaPath> parseReportChecks(const std::string& text, const std::string& where);

// The one path from `in` to ENDPOINT for that input edge; none or two is an error naming `where`
const StaPath& findPath(const std::vector<StaPath>& paths, const std::string& endpoint, bool inputRising,
                        const std::string& where);

// Capacitances of report_net, farads, with the resolution the report was printed at
struct StaNetCaps {
    std::string net;
    double pinMin = 0.0;
    double pinMax = 0.0;
    double wireMin = 0.0;
    double wireMax = 0.0;
    double resolution = 0.0;
};

// Every report_net block of TEXT, whose capacitances are in pF. A block without its wire capacitance or a number
// that does not read is an error naming `where`.
std::map<std::string, StaNetCaps> parseReportNet(const std::string& text, const std::string& where);

// One load pin of a wire as the bench's query prints it from OpenSTA's parasitics, SI units:
//   dewl_rc NET LOAD_PIN WIRE_C PIN_C_MIN PIN_C_MAX ELMORE_RISE ELMORE_FALL
struct StaLoadRc {
    std::string net;
    std::string pin;
    double wire = 0.0;
    double pinMin = 0.0;
    double pinMax = 0.0;
    double elmoreRise = 0.0;
    double elmoreFall = 0.0;
};
std::vector<StaLoadRc> parseRcQuery(const std::string& text, const std::string& where);

// Total wire resistance from OpenSTA's Elmore delay to a load pin of a pi ladder, R (C / 2 + C_pins). The larger
// Elmore delay goes with the larger pin capacitance, and the two edges must give the same resistance within
// kElmoreAgreement, or the net is not a pi ladder into its load pins and this is an error naming `where`.
double elmoreResistance(const StaLoadRc& load, const std::string& where);
constexpr double kElmoreAgreement = 1e-4;

// Difference in percent of the base, signed and absolute; a base that is zero or a value that is not finite is an
// error
double signedPct(double value, double base);
double errorPct(double value, double base);

// A value against its base, named for the report
struct StaComparison {
    std::string what;
    double value = 0.0;
    double base = 0.0;
    double pct() const { return errorPct(value, base); }
};

// Greatest error in percent over ROWS and what it belongs to; no rows is an error naming `figure`
double worstPct(const std::vector<StaComparison>& rows, const std::string& figure, std::string* where = nullptr);

// Rows whose error lies past BOUND percent, one line each
std::vector<std::string> missesPast(const std::vector<StaComparison>& rows, double bound, const std::string& unit);

// Bounds of the three figures, as the specification sets them, for the lists of misses
constexpr double kSpefDelayBound = 10.0;
constexpr double kSdfDelayBound = 0.5;
constexpr double kRcBound = 0.1;

// What the bench names and runs for one held-out net or path
struct StaCase {
    std::string name;
    bool isPath = false;
    std::string top;                       // dewl_net or dewl_path
    std::vector<std::string> dewlArguments;
    double inputSlew = 0.0;                // s
    double loadOutput = kOutputLoad;       // F on each last load cell's own output
    std::vector<std::string> outputs;      // output ports
    std::vector<std::string> stageInputs;  // switching input pin of each stage's driver
    std::vector<std::string> stageLoads;   // load pin of each stage that the report passes
    std::vector<std::string> wires;        // wire net of each stage
    std::vector<std::string> wireLoads;    // every load pin of every wire, for R and C
    ReferenceCase reference;
    std::vector<timing::NetSpec> specs[2];  // stages for a rising [1] and a falling [0] input
};

// The held-out nets the bench covers: the first net of every driver, pin and layer in file order whose loads are
// one cell, because dewl net takes one load cell
std::vector<HeldOutNet> staNets(const std::vector<HeldOutNet>& nets);

StaCase staCase(const HeldOutNet& net);
StaCase staCase(const PathCase& path);

// The written views of a case in FOLDER; a missing or empty file is an error
void checkViews(const std::string& folder, const std::string& top);

// One OpenSTA run of SCRIPT with the view variables set, its log in LOG. A failed run or any warning or error line
// is an error naming the log.
struct StaRun {
    std::string script;
    std::string liberty;
    std::string folder;  // the views
    std::string top;
    double slew = 0.0;   // s
    double load = 0.0;   // F
    std::string log;
};
std::string runOpenSta(const StaRun& run);

// Options of dewl verify sta
struct StaOptions {
    std::string nets = "tests/cases/nets.csv";
    std::string paths = "tests/cases/paths.csv";
    std::string models;  // folder of dewl_lpflow_CORNER.lib and drivers/CELL.bin
    std::string spefScript = "sta/spef.tcl";
    std::string sdfScript = "sta/sdf.tcl";
    int jobs = 3;
};

// The bench: views by the dewl binary, OpenSTA on them, references by ngspice, and the report. Any failure is an
// error and yields no figure.
void runStaBench(const StaOptions& options, std::ostream& out);

}  // namespace dewl::verify
