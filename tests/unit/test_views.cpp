// Verilog, SPEF and SDF view tests
#include <cmath>
#include <cstdlib>
#include <filesystem>
#include <iostream>
#include <map>
#include <sstream>
#include <string>
#include <vector>

#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_floating_point.hpp>
#include <catch2/matchers/catch_matchers_string.hpp>

#include "kit/cells.hpp"
#include "kit/corner.hpp"
#include "kit/techlef.hpp"
#include "ladder/choice.hpp"
#include "util/error.hpp"
#include "util/files.hpp"
#include "views/design.hpp"
#include "views/sdf.hpp"
#include "views/spef.hpp"
#include "views/verilog.hpp"
#include "views/written.hpp"

using Catch::Matchers::ContainsSubstring;
using Catch::Matchers::WithinAbs;
using Catch::Matchers::WithinRel;
namespace views = dewl::views;

namespace {

const std::string driverCell = "sky130_fd_sc_hd__lpflow_isobufsrc_4";
const std::string loadCell = "sky130_fd_sc_hd__lpflow_inputiso1p_1";

// dewl net's design of one wire into `loads` load pins
views::Design netDesign(double resistance, double capacitance, int loads = 1) {
    views::Design design;
    design.top = "dewl_net";
    design.program = "dewl net";
    design.instances.push_back(views::timedInstance("u_driver", dewl::kit::cell(driverCell), "A", "in", "wire_1"));
    views::Wire wire;
    wire.name = "wire_1";
    wire.resistance = resistance;
    wire.capacitance = capacitance;
    wire.driver = "u_driver";
    for (int k = 1; k <= loads; ++k) {
        std::string index = std::to_string(k);
        design.instances.push_back(
            views::timedInstance("u_load_" + index, dewl::kit::cell(loadCell), "A", "wire_1", "out_" + index));
        design.outputs.push_back("out_" + index);
        wire.loads.push_back("u_load_" + index);
    }
    wire.rise = {300e-12, 20e-12, 1.0, 0.2};
    wire.fall = {200e-12, 15e-12, 0.5, 0.2};
    design.wires.push_back(wire);
    return design;
}

// The lines of a section of a SPEF net, from its keyword to the next keyword
std::vector<std::string> section(const std::string& text, const std::string& keyword) {
    std::vector<std::string> lines;
    std::istringstream in(text);
    std::string line;
    bool inside = false;
    while (std::getline(in, line)) {
        if (!line.empty() && line[0] == '*') {
            inside = line == keyword;
            continue;
        }
        if (inside && !line.empty()) lines.push_back(line);
    }
    return lines;
}

std::vector<std::string> fields(const std::string& line) {
    std::istringstream in(line);
    std::vector<std::string> words;
    std::string word;
    while (in >> word) words.push_back(word);
    return words;
}

}  // namespace

TEST_CASE("the SPEF of 100 um of met1 carries the technology LEF's R and C in ohm and fF", "[views]") {
    std::cout << "views: SPEF of 100 um of met1 behind 4 kohm into 2 fF\n";
    auto rc = dewl::kit::wireRC(dewl::kit::techLefPath(dewl::kit::corner("tt")), "met1");
    double resistance = 100 * rc.ohmPerUm;
    double capacitance = 100 * rc.faradPerUm;
    CHECK_THAT(resistance, WithinRel(89.29, 0.01));
    CHECK_THAT(capacitance * 1e15, WithinRel(8.47, 0.01));

    views::Design design = netDesign(resistance, capacitance);
    design.wires[0].rise.rt = design.wires[0].fall.rt = 4000.0 / resistance;
    design.wires[0].rise.ct = design.wires[0].fall.ct = 2e-15 / capacitance;
    std::string text = views::spefText(design, 0.03);
    std::cout << text;

    // Units
    CHECK_THAT(text, ContainsSubstring("*T_UNIT 1 NS\n"));
    CHECK_THAT(text, ContainsSubstring("*C_UNIT 1 FF\n"));
    CHECK_THAT(text, ContainsSubstring("*R_UNIT 1 OHM\n"));
    CHECK_THAT(text, ContainsSubstring("*L_UNIT 1 HENRY\n"));

    // Net total, then the sums of its entries
    size_t net = text.find("*D_NET wire_1 ");
    REQUIRE(net != std::string::npos);
    double total = std::stod(text.substr(net + 14));
    CHECK_THAT(total, WithinRel(capacitance * 1e15, 1e-7));
    double capSum = 0.0, resSum = 0.0;
    std::vector<std::string> caps = section(text, "*CAP"), resistors = section(text, "*RES");
    for (const std::string& line : caps) capSum += std::stod(fields(line).at(2));
    for (const std::string& line : resistors) resSum += std::stod(fields(line).at(3));
    CHECK_THAT(capSum, WithinRel(capacitance * 1e15, 1e-7));
    CHECK_THAT(resSum, WithinRel(resistance, 1e-7));
    std::cout << "  R " << resSum << " ohm, C " << capSum << " fF, D_NET " << total << " fF\n";

    // A pi ladder, never a lumped entry, from the driver pin to the load pin
    REQUIRE(!resistors.empty());
    int stages = static_cast<int>(resistors.size());
    REQUIRE(caps.size() == resistors.size() + 1);
    CHECK(fields(resistors.front()).at(1) == "u_driver:X");
    CHECK(fields(resistors.back()).at(2) == "u_load_1:A");
    CHECK_THAT(std::stod(fields(caps.front()).at(2)), WithinRel(capacitance * 1e15 / (2 * stages), 1e-7));
    CHECK_THAT(std::stod(fields(caps.back()).at(2)), WithinRel(capacitance * 1e15 / (2 * stages), 1e-7));
    CHECK(fields(caps.front()).at(1) == "u_driver:X");
    CHECK(fields(caps.back()).at(1) == "u_load_1:A");
    CHECK_THAT(text, ContainsSubstring("*CONN\n*I u_driver:X O\n*I u_load_1:A I\n*CAP\n"));
}

TEST_CASE("a long wire is split into equal pi sections with inner nodes named after the net", "[views]") {
    std::cout << "views: pi3 of a wire with no R_T and no C_T, two load pins\n";
    views::Design design = netDesign(1000.0, 100e-15, 2);
    design.wires[0].rise = {300e-12, 20e-12, 0.0, 0.0};
    design.wires[0].fall = {200e-12, 15e-12, 0.0, 0.0};
    CHECK(views::piStages(design.wires[0], 0.03) == 3);
    std::string text = views::spefText(design, 0.03);
    std::cout << text;
    CHECK_THAT(text, ContainsSubstring("1 u_driver:X 16.6666667\n2 wire_1:1 33.3333333\n3 wire_1:2 33.3333333\n"
                                       "4 wire_1:3 16.6666667\n"));
    CHECK_THAT(text, ContainsSubstring("1 u_driver:X wire_1:1 333.333333\n2 wire_1:1 wire_1:2 333.333333\n"
                                       "3 wire_1:2 wire_1:3 333.333333\n4 wire_1:3 u_load_1:A 0\n"
                                       "5 wire_1:3 u_load_2:A 0\n"));
}

TEST_CASE("the pi count is the fewest within the tolerance at the worse edge", "[views]") {
    std::cout << "views: pi count at a tolerance just past and just short of pi1's REMP\n";
    views::Design design = netDesign(100.0, 10e-15);
    views::Wire& wire = design.wires[0];
    wire.rise.rt = wire.fall.rt = 0.5;
    wire.rise.ct = wire.fall.ct = 0.1;
    double pi1 = std::fabs(dewl::ladder::signedRemp(dewl::ladder::parseCandidate("pi1"), 0.5, 0.1));
    std::cout << "  pi1 REMP " << 100 * pi1 << " %\n";
    CHECK(views::piStages(wire, pi1 * (1 + 1e-9)) == 1);
    CHECK(views::piStages(wire, pi1 * (1 - 1e-9)) == 2);

    // A stiffer driver on one edge sets the count, in either order
    double worse = std::fabs(dewl::ladder::signedRemp(dewl::ladder::parseCandidate("pi1"), 0.1, 0.1));
    REQUIRE(worse > pi1);
    views::Wire stiff = wire;
    stiff.rise.rt = stiff.fall.rt = 0.1;
    int needed = views::piStages(stiff, pi1 * (1 + 1e-9));
    std::cout << "  R_T/R 0.1 needs pi" << needed << " at pi1's REMP of R_T/R 0.5\n";
    CHECK(needed > 1);
    wire.fall.rt = 0.1;
    CHECK(views::piStages(wire, pi1 * (1 + 1e-9)) == needed);
    CHECK(views::piStages(wire, worse * (1 + 1e-9)) == 1);
    std::swap(wire.rise, wire.fall);
    CHECK(views::piStages(wire, pi1 * (1 + 1e-9)) == needed);
    CHECK(views::piStages(wire, worse * (1 + 1e-9)) == 1);

    // Past the largest ladder, and a tolerance that is no tolerance
    CHECK_THROWS_WITH(views::piStages(wire, 1e-9), ContainsSubstring("more than"));
    CHECK_THROWS_AS(views::piStages(wire, 0.0), dewl::Error);
}

TEST_CASE("the SDF carries the set delays in ps by output edge", "[views]") {
    std::cout << "views: SDF of one net with unequal rise and fall\n";
    views::Design design = netDesign(100.0, 10e-15, 2);
    design.wires[0].rise = {412.34567e-12, 21.98764e-12, 1.0, 0.2};
    design.wires[0].fall = {198.76543e-12, 34.56781e-12, 0.5, 0.2};
    std::string text = views::sdfText(design);
    std::cout << text;
    CHECK_THAT(text, ContainsSubstring("(SDFVERSION \"3.0\")"));
    CHECK_THAT(text, ContainsSubstring("(TIMESCALE 1ps)"));
    CHECK_THAT(text, ContainsSubstring("(DESIGN \"dewl_net\")"));
    CHECK_THAT(text, ContainsSubstring("(INSTANCE u_driver)"));
    CHECK_THAT(text, ContainsSubstring("(IOPATH A X (412.3457:412.3457:412.3457) (198.7654:198.7654:198.7654))"));
    CHECK_THAT(text,
               ContainsSubstring("(INTERCONNECT u_driver/X u_load_1/A (21.9876:21.9876:21.9876) (34.5678:34.5678:34.5678))"));
    CHECK_THAT(text,
               ContainsSubstring("(INTERCONNECT u_driver/X u_load_2/A (21.9876:21.9876:21.9876) (34.5678:34.5678:34.5678))"));

    // Every written value within 0.01 ps of the one set
    size_t at = text.find("(IOPATH A X (");
    REQUIRE(at != std::string::npos);
    double rise = std::stod(text.substr(at + 13));
    double fall = std::stod(text.substr(text.find(") (", at) + 3));
    CHECK_THAT(rise, WithinAbs(412.34567, 0.01));
    CHECK_THAT(fall, WithinAbs(198.76543, 0.01));
}

TEST_CASE("the Verilog names the ports and instances and ties the side inputs", "[views]") {
    std::cout << "views: Verilog of a net with two loads, and of an inverter path\n";
    std::string text = views::verilogText(netDesign(100.0, 10e-15, 2));
    std::cout << text;
    CHECK_THAT(text, ContainsSubstring("module dewl_net (in, out_1, out_2);\n"));
    CHECK_THAT(text, ContainsSubstring("  input in;\n  output out_1;\n  output out_2;\n  wire wire_1;\n"));
    CHECK_THAT(text, ContainsSubstring(driverCell + " u_driver (.A(in), .SLEEP(1'b0), .X(wire_1));"));
    CHECK_THAT(text, ContainsSubstring(loadCell + " u_load_1 (.A(wire_1), .SLEEP(1'b0), .X(out_1));"));
    CHECK_THAT(text, ContainsSubstring(loadCell + " u_load_2 (.A(wire_1), .SLEEP(1'b0), .X(out_2));"));
    CHECK_THAT(text, ContainsSubstring("endmodule\n"));

    // The SLEEP arcs hold A at the level that lets SLEEP through
    auto fromSleep = views::timedInstance("u_1", dewl::kit::cell(driverCell), "SLEEP", "in", "wire_1");
    CHECK(fromSleep.ties == std::map<std::string, int>{{"A", 1}});
    auto isolated = views::timedInstance("u_1", dewl::kit::cell(loadCell), "SLEEP", "in", "wire_1");
    CHECK(isolated.ties == std::map<std::string, int>{{"A", 0}});
    auto inverter = views::timedInstance("u_2", dewl::kit::cell("sky130_fd_sc_hd__lpflow_clkinvkapwr_2"), "A",
                                         "wire_1", "out");
    CHECK(inverter.ties.empty());
    CHECK(inverter.output == "Y");
    CHECK_THROWS_AS(views::timedInstance("u_1", dewl::kit::cell(driverCell), "B", "in", "wire_1"), dewl::Error);
}

TEST_CASE("a garbled design is refused and writes nothing", "[views]") {
    std::cout << "views: refusals\n";
    views::Design none = netDesign(100.0, 10e-15);
    none.wires.clear();
    CHECK_THROWS_WITH(views::spefText(none, 0.03), ContainsSubstring("no wire"));
    CHECK_THROWS_WITH(views::sdfText(none), ContainsSubstring("no wire"));
    CHECK_THROWS_WITH(views::verilogText(none), ContainsSubstring("no wire"));

    views::Design negative = netDesign(-100.0, 10e-15);
    CHECK_THROWS_WITH(views::spefText(negative, 0.03), ContainsSubstring("resistance must be positive"));
    views::Design empty = netDesign(100.0, std::nan(""));
    CHECK_THROWS_WITH(views::spefText(empty, 0.03), ContainsSubstring("capacitance must be positive"));
    views::Design late = netDesign(100.0, 10e-15);
    late.wires[0].fall.wireDelay = -1e-12;
    CHECK_THROWS_WITH(views::sdfText(late), ContainsSubstring("wire delay"));
    views::Design stray = netDesign(100.0, 10e-15);
    stray.wires[0].driver = "u_load_1";
    CHECK_THROWS_WITH(views::verilogText(stray), ContainsSubstring("does not drive"));
    views::Design unknown = netDesign(100.0, 10e-15);
    unknown.wires[0].loads.push_back("u_load_9");
    CHECK_THROWS_WITH(views::sdfText(unknown), ContainsSubstring("no instance 'u_load_9'"));

    // No file is left by a refused design
    std::string folder = (std::filesystem::temp_directory_path() / "dewl_test_views_refused").string();
    std::filesystem::remove_all(folder);
    CHECK_THROWS_AS(views::writeViews(folder, negative, 0.03), dewl::Error);
    CHECK(!std::filesystem::exists(folder + "/dewl_net.v"));
    CHECK(!std::filesystem::exists(folder + "/dewl_net.spef"));
}

TEST_CASE("dewl net and dewl path state the views folder in their help", "[views]") {
    std::cout << "views: --out in the help of net and path\n";
    for (const std::string& command : {std::string("net"), std::string("path")}) {
        std::string log = (std::filesystem::temp_directory_path() / "dewl_test_views_help.log").string();
        int status = std::system((std::string(DEWL_BINARY) + " " + command + " --help > " + log + " 2>&1").c_str());
        CHECK(status == 0);
        std::string help = dewl::readFile(log);
        CHECK_THAT(help, ContainsSubstring("--out"));
        CHECK_THAT(help, ContainsSubstring("build/views/" + command));
        CHECK_THAT(help, ContainsSubstring("--tol"));
    }
}
