// Held-out set tests
#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_string.hpp>

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <iostream>
#include <cstdlib>
#include <filesystem>
#include <iostream>
#include <fstream>
#include <set>
#include <sstream>
#include <string>
#include <tuple>

#include "timing/models.hpp"
#include "util/error.hpp"
#include "verify/nets.hpp"
#include "verify/paths.hpp"

using Catch::Matchers::ContainsSubstring;
using namespace dewl::verify;

namespace {

// Find dewl's own Liberty and driver models of corner tt, in $DEWL_MODELS if set
std::string modelsFolder() {
    const char* folder = std::getenv("DEWL_MODELS");
    return folder && *folder ? folder : "build/lib/tt";
}

dewl::timing::Models loadModels() {
    std::string folder = modelsFolder();
    INFO("models folder " << folder);
    REQUIRE(std::filesystem::exists(folder + "/dewl_lpflow_tt.lib"));
    return dewl::timing::Models::load(folder, "tt");
}

bool hasBreach(const std::vector<std::string>& breaches, const std::string& text) {
    for (const std::string& breach : breaches)
        if (breach.find(text) != std::string::npos) return true;
    return false;
}

// Length of a net whose total capacitance is SHARE of its driver's limit, at its worse edge
double lengthAtShare(const HeldOutNet& net, const dewl::timing::Models& models, double share) {
    double pins = 0.0;
    for (bool rising : {true, false}) {
        double edge = 0.0;
        for (const dewl::timing::Load& load : net.loads)
            edge += load.count * models.pinCapacitance(load.cell, load.pin, rising);
        pins = std::max(pins, edge);
    }
    return (share * models.maxCapacitance(net.driver) - pins) / models.wire(net.layer).faradPerUm;
}

// Length of a net whose wire has the given resistance
double lengthAtResistance(const HeldOutNet& net, const dewl::timing::Models& models, double ohm) {
    return ohm / models.wire(net.layer).ohmPerUm;
}

HeldOutNet probeNet() {
    HeldOutNet net;
    net.name = "probe";
    net.driver = "sky130_fd_sc_hd__lpflow_isobufsrc_4";
    net.pin = "A";
    net.layer = "met2";
    net.loads = {{"sky130_fd_sc_hd__lpflow_inputiso1p_1", "A", 1}};
    net.inputSlew = 100e-12;
    return net;
}

const HeldOutNet& findNet(const std::vector<HeldOutNet>& nets, const std::string& name) {
    for (const HeldOutNet& net : nets)
        if (net.name == name) return net;
    FAIL("no held-out net " << name);
    return nets.front();
}

}  // namespace

TEST_CASE("the models of named cells are read alone", "[heldout]") {
    std::cout << "models: named driver and load\n";
    std::string folder = modelsFolder();
    const std::string driver = "sky130_fd_sc_hd__lpflow_isobufsrc_4";
    const std::string load = "sky130_fd_sc_hd__lpflow_inputiso1p_1";
    dewl::timing::Models all = loadModels();
    dewl::timing::Models named = dewl::timing::Models::load(folder, "tt", {driver}, {load});
    CHECK(named.hasCell(driver));
    CHECK(named.hasCell(load));
    CHECK_FALSE(named.hasCell("sky130_fd_sc_hd__lpflow_clkinvkapwr_2"));
    CHECK(named.pinCapacitance(load, "A", true) == all.pinCapacitance(load, "A", true));
    CHECK(named.driver(driver, "A", true).sources[3][4].v == all.driver(driver, "A", true).sources[3][4].v);
    CHECK_THROWS_AS(named.driver(load, "A", true), dewl::Error);
    CHECK_FALSE(dewl::timing::Models::load(folder, "tt", {"nokit_inv_1"}, {}).hasCell("nokit_inv_1"));
}

TEST_CASE("held-out nets cover the drivers, layers, lengths and loads", "[heldout]") {
    std::vector<HeldOutNet> nets = readNetCases("tests/cases/nets.csv");
    std::printf("heldout: %zu nets read\n", nets.size());
    CHECK(nets.size() >= 20);
    std::set<std::string> arcs, layers, loads;
    double shortest = 1e9, longest = 0.0;
    for (const HeldOutNet& net : nets) {
        arcs.insert(net.driver + "/" + net.pin);
        layers.insert(net.layer);
        int pins = 0;
        for (const dewl::timing::Load& load : net.loads) {
            loads.insert(load.cell + "/" + load.pin);
            pins += load.count;
        }
        CHECK(pins >= 1);
        CHECK(pins <= 8);
        shortest = std::min(shortest, net.lengthUm);
        longest = std::max(longest, net.lengthUm);
    }
    CHECK(arcs.size() == 5);
    CHECK(layers == std::set<std::string>{"met1", "met2", "met3"});
    CHECK(loads.size() == 3);
    CHECK(shortest >= 100.0);
    CHECK(longest <= 3000.0);
}

TEST_CASE("held-out nets lie inside their limits and apart from the fit nets", "[heldout]") {
    dewl::timing::Models models = loadModels();
    std::vector<HeldOutNet> nets = readNetCases("tests/cases/nets.csv");
    std::vector<FitNet> fitNets = readFitNets("tests/cases/fit_nets.csv");
    std::vector<std::string> breaches = heldOutBreaches(nets, fitNets, models);
    for (const std::string& breach : breaches) std::printf("heldout: breach %s\n", breach.c_str());
    CHECK(breaches.empty());
}

TEST_CASE("held-out paths stay inside every stage's limit", "[heldout]") {
    dewl::timing::Models models = loadModels();
    for (const PathCase& path : readPathCases("tests/cases/paths.csv")) {
        std::printf("heldout: path %s, %zu stages\n", path.name.c_str(), path.stages.size());
        for (bool rising : {true, false}) {
            for (const dewl::timing::NetSpec& spec : pathSpecs(path, rising)) {
                double total = models.wire(spec.layer).faradPerUm * spec.lengthUm;
                for (const dewl::timing::Load& load : spec.loads)
                    total += load.count * std::max(models.pinCapacitance(load.cell, load.pin, true),
                                                   models.pinCapacitance(load.cell, load.pin, false));
                INFO(spec.name);
                CHECK(total < models.maxCapacitance(spec.driver));
            }
        }
    }
}

TEST_CASE("a held-out net just past a limit or on a fit point is a breach", "[heldout]") {
    dewl::timing::Models models = loadModels();
    std::vector<FitNet> fitNets = readFitNets("tests/cases/fit_nets.csv");
    HeldOutNet net;
    net.name = "probe";
    net.driver = "sky130_fd_sc_hd__lpflow_inputiso1p_1";
    net.pin = "A";
    net.layer = "met2";
    net.loads = {{"sky130_fd_sc_hd__lpflow_isobufsrc_4", "A", 3}};
    net.inputSlew = 100e-12;

    INFO("just inside and just past max_capacitance");
    net.lengthUm = lengthAtShare(net, models, 0.99);
    CHECK(!hasBreach(heldOutBreaches({net}, fitNets, models), "max_capacitance"));
    net.lengthUm = lengthAtShare(net, models, 1.01);
    CHECK(hasBreach(heldOutBreaches({net}, fitNets, models), "max_capacitance"));

    INFO("a fit length");
    net.lengthUm = 1200;
    CHECK(hasBreach(heldOutBreaches({net}, fitNets, models), "equals fit length"));

    INFO("a total capacitance equal to a fit net's");
    const FitNet& fit = fitNets.front();
    net.layer = fit.layer;
    double pins = 0.0;
    for (bool rising : {true, false})
        pins = std::max(pins, 3 * models.pinCapacitance(net.loads[0].cell, net.loads[0].pin, rising));
    net.lengthUm = fit.lengthUm + (fit.load - pins) / models.wire(fit.layer).faradPerUm + 1.0;
    CHECK(hasBreach(heldOutBreaches({net}, fitNets, models), "equals a fit net's"));
    net.layer = "met2";

    INFO("just past either end of the slew axis");
    net.lengthUm = 700;
    const dewl::timing::DriverTable& table = models.driver(net.driver, net.pin, true);
    net.inputSlew = table.slews.back() * 1.01;
    CHECK(hasBreach(heldOutBreaches({net}, fitNets, models), "off the axis"));
    net.inputSlew = table.slews.front() * 0.99;
    CHECK(hasBreach(heldOutBreaches({net}, fitNets, models), "off the axis"));
    net.inputSlew = table.slews.back() * 0.99;
    CHECK(heldOutBreaches({net}, fitNets, models).empty());
}

TEST_CASE("dewl net fails just past the driver's limit", "[heldout]") {
    dewl::timing::Models models = loadModels();
    HeldOutNet net;
    net.driver = "sky130_fd_sc_hd__lpflow_isobufsrc_4";
    net.pin = "A";
    net.layer = "met2";
    net.loads = {{"sky130_fd_sc_hd__lpflow_inputiso1p_1", "A", 1}};
    double inside = lengthAtShare(net, models, 0.98);
    double past = lengthAtShare(net, models, 1.02);
    auto command = [&](double length) {
        char text[1024];
        std::snprintf(text, sizeof text,
                      "%s net --driver %s --pin A --layer met2 --length %.1fum --load sky130_fd_sc_hd__lpflow_inputiso1p_1 "
                      "--load-pin A --lib %s > %s 2>&1",
                      DEWL_BINARY, net.driver.c_str(), length, modelsFolder().c_str(),
                      (std::filesystem::temp_directory_path() / "dewl_test_heldout.log").c_str());
        std::printf("heldout: %s\n", text);
        return std::system(text);
    };
    CHECK(command(inside) == 0);
    CHECK(command(past) != 0);
}

TEST_CASE("the paths bench fails when ngspice fails", "[heldout]") {
    loadModels();

    // Point the header at a model file that does not exist, so every deck stops in ngspice
    std::filesystem::path folder = std::filesystem::temp_directory_path() / "dewl_test_heldout_bench";
    std::filesystem::create_directories(folder);
    std::string header = (folder / "header.spice").string();
    std::string netlist = (folder / "cells.spice").string();
    std::FILE* file = std::fopen(header.c_str(), "w");
    REQUIRE(file);
    std::fputs(".lib \"no_such_models.lib\" tt\n.temp 25\n.param vdd=1.8\n", file);
    std::fclose(file);
    file = std::fopen(netlist.c_str(), "w");
    REQUIRE(file);
    std::fputs(".subckt sky130_fd_sc_hd__lpflow_clkinvkapwr_2 A KAPWR VGND VNB VPB VPWR Y\n.ends\n", file);
    std::fclose(file);

    std::string command = "SIGNOFF_DIR=" + (folder / "run").string() + " SIGNOFF_HEADER=" + header +
                          " SIGNOFF_NETLIST=" + netlist + " SIGNOFF_CORNER=tt " + DEWL_BINARY +
                          " verify paths -j 1 --lib " + modelsFolder() + " > " + (folder / "bench.log").string() +
                          " 2>&1";
    std::printf("heldout: %s\n", command.c_str());
    CHECK(std::system(command.c_str()) != 0);
}

TEST_CASE("at least 24 held-out nets lie 10 % or more from every knot", "[heldout]") {
    dewl::timing::Models models = loadModels();
    std::vector<HeldOutNet> nets = readNetCases("tests/cases/nets.csv");
    std::vector<FitNet> fitNets = readFitNets("tests/cases/fit_nets.csv");
    int apart = 0;
    for (const HeldOutNet& net : nets) {
        KnotDistance nearest = nearestKnot(net, fitNets, models);
        std::printf("heldout: %-20s %-5s %s\n", net.name.c_str(), net.nearKnot ? "near" : "apart",
                    nearest.describe().c_str());
        if (!net.nearKnot && std::fabs(nearest.share) >= kKnotShare) ++apart;
    }
    std::printf("heldout: %d nets apart from every knot\n", apart);
    CHECK(apart >= 24);

    INFO("iso4_sleep_m3_1700 stays in the set, marked and within 1 % of a fit net");
    const HeldOutNet& marked = findNet(nets, "iso4_sleep_m3_1700");
    CHECK(marked.nearKnot);
    CHECK(std::fabs(nearestKnot(marked, fitNets, models).share) < 0.01);
}

TEST_CASE("a held-out net within 10 % of a knot is a breach on either side", "[heldout]") {
    dewl::timing::Models models = loadModels();
    HeldOutNet net = probeNet();

    // Pick the stored knot farthest from its neighbours, and pass no fit nets so that only stored knots count
    const std::vector<double>& knots = models.driver(net.driver, net.pin, true).wireResistances;
    REQUIRE(knots.size() >= 3);
    double knot = 0.0;
    double widest = 0.0;
    for (size_t k = 1; k + 1 < knots.size(); ++k) {
        double gap = std::min(knots[k] / knots[k - 1], knots[k + 1] / knots[k]);
        if (gap > widest) {
            widest = gap;
            knot = knots[k];
        }
    }
    REQUIRE(widest > 1.25);
    std::printf("heldout: knot at %.1f ohm\n", knot);
    for (auto [share, near, text] : {std::tuple{0.899, false, ""}, std::tuple{0.901, true, "9.9 % below the driver model's A knot"},
                                     std::tuple{1.099, true, "9.9 % above the driver model's A knot"}, std::tuple{1.101, false, ""}}) {
        net.lengthUm = lengthAtResistance(net, models, share * knot);
        std::vector<std::string> breaches = heldOutBreaches({net}, {}, models);
        INFO("wire at " << share << " of the knot");
        CHECK(hasBreach(breaches, "within 10 %") == near);
        if (near) CHECK(hasBreach(breaches, "net probe: wire resistance"));
        if (near) CHECK(hasBreach(breaches, text));
    }

    // Repeat on a fit net's wire, away from the stored knots
    std::vector<FitNet> fitNets = {{net.driver, "met3", 1000, 2e-15}};
    double fit = models.wire("met3").ohmPerUm * 1000;
    net.layer = "met1";
    for (auto [share, near, text] :
         {std::tuple{0.899, false, ""}, std::tuple{0.901, true, "9.9 % below the fit net met3 1000 um"},
          std::tuple{1.099, true, "9.9 % above the fit net met3 1000 um"}, std::tuple{1.101, false, ""}}) {
        net.lengthUm = lengthAtResistance(net, models, share * fit);
        std::vector<std::string> breaches = heldOutBreaches({net}, fitNets, models);
        INFO("wire at " << share << " of the fit net");
        CHECK(hasBreach(breaches, "within 10 %") == near);
        if (near) CHECK(hasBreach(breaches, text));
    }
}

TEST_CASE("the nearest knot is found in either order", "[heldout]") {
    dewl::timing::Models models = loadModels();
    HeldOutNet net = probeNet();
    net.layer = "met1";
    FitNet shorter{net.driver, "met3", 1000, 2e-15};
    FitNet longer{net.driver, "met3", 1100, 2e-15};
    net.lengthUm = lengthAtResistance(net, models, models.wire("met3").ohmPerUm * 1090);
    for (const std::vector<FitNet>& fitNets : {std::vector<FitNet>{shorter, longer}, std::vector<FitNet>{longer, shorter}}) {
        KnotDistance nearest = nearestKnot(net, fitNets, models);
        CHECK_THAT(nearest.knot.what, ContainsSubstring("met3 1100 um"));
        CHECK(nearest.share < 0.0);
    }
}

TEST_CASE("a net marked near a knot is exempt and must lie near one", "[heldout]") {
    dewl::timing::Models models = loadModels();
    std::vector<HeldOutNet> nets = readNetCases("tests/cases/nets.csv");
    std::vector<FitNet> fitNets = readFitNets("tests/cases/fit_nets.csv");
    HeldOutNet net = findNet(nets, "iso4_sleep_m3_1700");

    INFO("marked, it passes every rule");
    net.nearKnot = true;
    CHECK(heldOutBreaches({net}, fitNets, models).empty());

    INFO("unmarked, the breach names the net, the knot and the distance");
    net.nearKnot = false;
    std::vector<std::string> breaches = heldOutBreaches({net}, fitNets, models);
    for (const std::string& breach : breaches) std::printf("heldout: breach %s\n", breach.c_str());
    CHECK(hasBreach(breaches, "net iso4_sleep_m3_1700: wire resistance 266.3 ohm lies 0.6 % below the fit net met1 300 um"));

    INFO("a mark on a net far from every knot");
    HeldOutNet apart = findNet(nets, "iso4_a_m2_1500");
    apart.nearKnot = true;
    CHECK(hasBreach(heldOutBreaches({apart}, fitNets, models), "marked near a knot, but"));
}

TEST_CASE("a garbled knot mark or a driver without knots fails", "[heldout]") {
    std::filesystem::path folder = std::filesystem::temp_directory_path() / "dewl_test_heldout_marks";
    std::filesystem::create_directories(folder);
    for (const char* mark : {"yes", "Near", "", "near apart"}) {
        std::string path = (folder / "nets.csv").string();
        std::ofstream(path) << "name,driver,pin,layer,length_um,loads,input_slew_ps,knot,load_output_ff\n"
                            << "n1,sky130_fd_sc_hd__lpflow_isobufsrc_4,A,met2,1500,"
                            << "sky130_fd_sc_hd__lpflow_inputiso1p_1/A,100," << mark << ",2\n";
        std::printf("heldout: knot mark '%s'\n", mark);
        CHECK_THROWS_AS(readNetCases(path), dewl::Error);
    }

    // A model without knots and no fit nets leaves nothing to hold the net apart from
    dewl::timing::Models loaded = loadModels();
    HeldOutNet net = probeNet();
    net.lengthUm = 1500;
    dewl::timing::Models bare;
    for (bool rising : {true, false}) {
        dewl::timing::DriverTable table = loaded.driver(net.driver, net.pin, rising);
        table.wireResistances.clear();
        table.wireRatios.clear();
        table.resistanceScale.clear();
        table.matchLevels.clear();
        bare.addDriver(table);
    }
    for (const char* layer : {"met2", "met3"}) bare.setLayer(layer, loaded.wire(layer));
    CHECK_THROWS_AS(knotDistances(net, {}, bare), dewl::Error);
    CHECK(!knotDistances(net, {{net.driver, "met3", 1000, 2e-15}}, bare).empty());
}

TEST_CASE("a held-out wire past the most resistive fit net is a breach", "[heldout]") {
    dewl::timing::Models models = loadModels();
    std::vector<FitNet> fitNets = readFitNets("tests/cases/fit_nets.csv");
    HeldOutNet net = probeNet();
    double limit = models.driver(net.driver, net.pin, true).wireLimit;
    REQUIRE(limit > 0.0);
    net.lengthUm = lengthAtResistance(net, models, 1.01 * limit);
    CHECK(hasBreach(heldOutBreaches({net}, fitNets, models), "past the most resistive fit net"));
    net.lengthUm = lengthAtResistance(net, models, 0.99 * limit);
    CHECK(!hasBreach(heldOutBreaches({net}, fitNets, models), "past the most resistive fit net"));
}

TEST_CASE("the nets report names a net marked near a knot", "[heldout]") {
    NetsReport report;
    report.corner = "tt";
    NetComparison row{"n_near", "sky130_fd_sc_hd__lpflow_isobufsrc_4", "SLEEP to X", true, 101e-12, 100e-12,
                      50e-12, 50e-12, 0, 0};
    row.nearKnot = true;
    report.rows = {row};
    report.nearKnots = {"n_near, wire resistance 266.3 ohm lies 0.6 % below the fit net met1 300 um at 267.9 ohm"};
    std::ostringstream out;
    printNetsReport(report, out);
    std::printf("%s", out.str().c_str());
    CHECK_THAT(out.str(), ContainsSubstring("near a knot: n_near, wire resistance 266.3 ohm"));
    CHECK_THAT(out.str(), ContainsSubstring("0.00  near a knot\n"));
    CHECK_THAT(out.str(), ContainsSubstring("delay_error_ratio = 0.2000"));
}

TEST_CASE("a load left out takes its nets, and a driver they no longer cover, out of the held-out set", "[heldout]") {
    // Driver d has four nets from A and B on all three layers; e has four from A on all three; the last net of d
    // loads cell x
    auto net = [](const std::string& name, const std::string& driver, const std::string& pin, const std::string& layer,
                  const std::string& load) {
        HeldOutNet result;
        result.name = name;
        result.driver = driver;
        result.pin = pin;
        result.layer = layer;
        result.lengthUm = 500.0;
        result.loads = {{load, "A", 1}};
        return result;
    };
    std::vector<HeldOutNet> nets = {net("d1", "d", "A", "met1", "e"), net("d2", "d", "B", "met2", "e"),
                                    net("d3", "d", "A", "met3", "e"), net("d4", "d", "B", "met1", "x"),
                                    net("e1", "e", "A", "met1", "d"), net("e2", "e", "A", "met2", "d"),
                                    net("e3", "e", "A", "met3", "d"), net("e4", "e", "A", "met3", "d")};
    auto pins = [](const std::string& cell) {
        return cell == "d" ? std::vector<std::string>{"A", "B"} : std::vector<std::string>{"A"};
    };
    auto count = [](const RunnableNets& set, const std::string& driver) {
        return std::count_if(set.nets.begin(), set.nets.end(), [&](const HeldOutNet& n) { return n.driver == driver; });
    };

    std::cout << "heldout: every cell present\n";
    RunnableNets whole = runnableNets(nets, [](const std::string&) { return true; }, pins);
    CHECK(whole.nets.size() == 8);
    CHECK(whole.leftOut.empty());

    std::cout << "heldout: load cell x left out\n";
    RunnableNets without = runnableNets(nets, [](const std::string& cell) { return cell != "x"; }, pins);
    for (const std::string& line : without.leftOut) std::cout << "heldout: left out: " << line << "\n";
    REQUIRE(without.leftOut.size() == 2);
    CHECK_THAT(without.leftOut[0], ContainsSubstring("net d4: x is not in the library"));
    CHECK_THAT(without.leftOut[1], ContainsSubstring("driver d: 3 nets of the 4 needed") &&
                                       ContainsSubstring("left out with its nets"));
    CHECK(count(without, "d") == 0);
    CHECK(count(without, "e") == 4);

    INFO("a driver short of a layer or a pin, even with four nets, and a missing driver");
    std::vector<HeldOutNet> noMet2 = nets;
    noMet2[1].layer = "met1";
    RunnableNets layerShort = runnableNets(noMet2, [](const std::string&) { return true; }, pins);
    REQUIRE(layerShort.leftOut.size() == 1);
    CHECK_THAT(layerShort.leftOut[0], ContainsSubstring("driver d: no net on met2"));
    std::vector<HeldOutNet> noB = nets;
    noB[1].pin = "A";
    noB[3].pin = "A";
    RunnableNets pinShort = runnableNets(noB, [](const std::string&) { return true; }, pins);
    REQUIRE(pinShort.leftOut.size() == 1);
    CHECK_THAT(pinShort.leftOut[0], ContainsSubstring("driver d: no net from pin B"));
    RunnableNets noDriver = runnableNets(nets, [](const std::string& cell) { return cell != "e"; }, pins);
    CHECK(noDriver.nets.empty());
    CHECK(noDriver.leftOut.size() == 8);
}

TEST_CASE("a path or ring through a cell the library lacks names the first such cell", "[heldout]") {
    std::vector<ReferenceStage> stages = {{"nokit_a", "A", "met1", 100.0}, {"nokit_b", "A", "met2", 200.0}};
    std::set<std::string> library = {"nokit_a", "nokit_b", "nokit_c"};
    auto present = [&](const std::string& cell) { return library.count(cell) > 0; };
    std::cout << "left out: a chain whose cells are all present\n";
    CHECK(absentCell(stages, {"nokit_c"}, present).empty());
    CHECK(absentCell(stages, {}, present).empty());

    // A missing load, then a missing stage ahead of it, in either order of the two stages
    library.erase("nokit_c");
    CHECK(absentCell(stages, {"nokit_c"}, present) == "nokit_c");
    library.erase("nokit_b");
    CHECK(absentCell(stages, {"nokit_c"}, present) == "nokit_b");
    library.erase("nokit_a");
    CHECK(absentCell(stages, {"nokit_c"}, present) == "nokit_a");
    std::swap(stages[0], stages[1]);
    CHECK(absentCell(stages, {"nokit_c"}, present) == "nokit_b");
}
