// Kit reader tests
#include <cstdlib>
#include <iostream>

#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_floating_point.hpp>

#include "kit/cellsize.hpp"
#include "kit/corner.hpp"
#include "kit/libheader.hpp"
#include "kit/netlist.hpp"
#include "kit/techlef.hpp"
#include "shared.hpp"
#include "util/error.hpp"
#include "util/files.hpp"

using Catch::Matchers::WithinRel;

namespace {

std::string scratch(const std::string& name, const std::string& text) {
    return dewl::test::scratch("dewl_test_kit", name, text);
}

const char* smallLef = R"(VERSION 5.7 ;
LAYER li1
  TYPE ROUTING ;
  WIDTH 0.17 ;
  EDGECAPACITANCE 40.697E-6 ;
  CAPACITANCE CPERSQDIST 36.9866E-6 ;
  RESISTANCE RPERSQ 12.8 ;
END li1

LAYER met1
  TYPE ROUTING ;
  WIDTH 0.14 ;   # minimum width
  SPACINGTABLE
     PARALLELRUNLENGTH 0
     WIDTH 0 0.14
     WIDTH 3 0.28 ;
  EDGECAPACITANCE 40.567E-6 ;
  CAPACITANCE CPERSQDIST 25.7784E-6 ;
  RESISTANCE RPERSQ 0.125 ;
END met1

VIA M1M2_PR DEFAULT
  LAYER met1 ;
    RECT -0.16 -0.13 0.16 0.13 ;
END M1M2_PR
END LIBRARY
)";

}  // namespace

TEST_CASE("technology LEF gives met1 as 0.125/0.14 ohm/um and 0.0847 fF/um", "[kit]") {
    std::cout << "kit: met1 from a technology LEF\n";
    auto rc = dewl::kit::wireRC(scratch("small.tlef", smallLef), "met1");
    CHECK_THAT(rc.ohmPerUm, WithinRel(0.125 / 0.14, 1e-9));
    CHECK_THAT(rc.faradPerUm * 1e15, WithinRel(0.0847, 1e-3));
    CHECK_THAT(rc.widthUm, WithinRel(0.14, 1e-12));

    // Width override
    auto wide = dewl::kit::wireRC(scratch("small.tlef", smallLef), "met1", 0.28);
    CHECK_THAT(wide.ohmPerUm, WithinRel(0.125 / 0.28, 1e-9));
    CHECK_THAT(wide.faradPerUm, WithinRel((25.7784e-6 * 0.28 + 2 * 40.567e-6) * 1e-12, 1e-9));
}

TEST_CASE("the kit's own nominal technology LEF matches the hand value of met1", "[kit]") {
    std::cout << "kit: met1 from the kit's nominal technology LEF\n";
    auto rc = dewl::kit::wireRC(dewl::kit::techLefPath(dewl::kit::corner("tt")), "met1");
    CHECK_THAT(rc.ohmPerUm, WithinRel(0.125 / 0.14, 1e-6));
    CHECK_THAT(rc.faradPerUm * 1e15, WithinRel(0.0847, 1e-3));
}

TEST_CASE("technology LEF errors name the input", "[kit]") {
    std::cout << "kit: technology LEF errors\n";
    std::string good = scratch("small.tlef", smallLef);
    CHECK_THROWS_AS(dewl::kit::wireRC(good, "met9"), dewl::Error);
    CHECK_THROWS_AS(dewl::kit::readTechLayers(scratch("none.tlef", "")), dewl::Error);
    CHECK_THROWS_AS(dewl::kit::readTechLayers("no_such_dir/missing.tlef"), dewl::Error);

    std::string garbled = smallLef;
    garbled.replace(garbled.find("0.125"), 5, "0.1x5");
    CHECK_THROWS_AS(dewl::kit::readTechLayers(scratch("garbled.tlef", garbled)), dewl::Error);

    std::string unended = smallLef;
    unended.replace(unended.find("END met1"), 8, "");
    CHECK_THROWS_AS(dewl::kit::readTechLayers(scratch("unended.tlef", unended)), dewl::Error);

    std::string partial = smallLef;
    partial.replace(partial.find("  EDGECAPACITANCE 40.567E-6 ;"), 29, "");
    CHECK_THROWS_AS(dewl::kit::readTechLayers(scratch("partial.tlef", partial)), dewl::Error);

    try {
        dewl::kit::wireRC(good, "met9");
    } catch (const dewl::Error& error) {
        CHECK(std::string(error.what()).find("met9") != std::string::npos);
    }
}

TEST_CASE("the kit's Liberty header gives units, thresholds and conditions", "[kit]") {
    std::cout << "kit: Liberty header of corner tt\n";
    auto header = dewl::kit::readLibertyHeader(dewl::kit::kitLibertyPath(dewl::kit::corner("tt")));
    CHECK(header.timeUnit == "1ns");
    CHECK(header.voltageUnit == "1V");
    CHECK(header.currentUnit == "1mA");
    CHECK(header.leakagePowerUnit == "1nW");
    CHECK(header.pullingResistanceUnit == "1kohm");
    CHECK(header.capacitiveLoadUnit == "pf");
    CHECK_THAT(header.nomVoltage, WithinRel(1.8, 1e-12));
    CHECK_THAT(header.nomTemperature, WithinRel(25.0, 1e-12));
    CHECK_THAT(header.inputRise, WithinRel(50.0, 1e-12));
    CHECK_THAT(header.outputFall, WithinRel(50.0, 1e-12));
    CHECK_THAT(header.slewLowerRise, WithinRel(20.0, 1e-12));
    CHECK_THAT(header.slewUpperFall, WithinRel(80.0, 1e-12));
    CHECK(header.voltageMap.count("KAPWR") == 1);
    CHECK(header.operatingConditions == "tt_025C_1v80");
}

TEST_CASE("Liberty header errors name the input", "[kit]") {
    std::cout << "kit: Liberty header errors\n";
    std::string text = R"(library ("small") {
    time_unit : "1ns";
    voltage_unit : "1V";
    leakage_power_unit : "1nW";
    current_unit : "1mA";
    pulling_resistance_unit : "1kohm";
    capacitive_load_unit(1.0000000000, "pf");
    operating_conditions ("tt_025C_1v80") {
        voltage : 1.8;
    }
    input_threshold_pct_fall : 50.0;
    input_threshold_pct_rise : 50.0;
    nom_process : 1.0;
    nom_temperature : 25.0;
    nom_voltage : 1.8;
    output_threshold_pct_fall : 50.0;
    output_threshold_pct_rise : 50.0;
    slew_lower_threshold_pct_fall : 20.0;
    slew_lower_threshold_pct_rise : 20.0;
    slew_upper_threshold_pct_fall : 80.0;
    slew_upper_threshold_pct_rise : 80.0;
    cell ("x") {
        time_unit : "1ps";
    }
}
)";
    auto header = dewl::kit::readLibertyHeader(scratch("small.lib", text));
    CHECK(header.timeUnit == "1ns");

    std::string missing = text;
    missing.replace(missing.find("    time_unit : \"1ns\";\n"), 22, "");
    CHECK_THROWS_AS(dewl::kit::readLibertyHeader(scratch("missing.lib", missing)), dewl::Error);

    std::string garbled = text;
    garbled.replace(garbled.find("50.0;"), 5, "fifty;");
    CHECK_THROWS_AS(dewl::kit::readLibertyHeader(scratch("garbled.lib", garbled)), dewl::Error);

    std::string badUnit = text;
    badUnit.replace(badUnit.find("\"1ns\""), 5, "\"1fortnight\"");
    CHECK_THROWS_AS(dewl::kit::readLibertyHeader(scratch("unit.lib", badUnit)), dewl::Error);

    std::string swapped = text;
    swapped.replace(swapped.find("slew_upper_threshold_pct_rise : 80.0"), 36, "slew_upper_threshold_pct_rise : 10.0");
    CHECK_THROWS_AS(dewl::kit::readLibertyHeader(scratch("swapped.lib", swapped)), dewl::Error);

    CHECK_THROWS_AS(dewl::kit::readLibertyHeader("no_such_dir/missing.lib"), dewl::Error);
}

TEST_CASE("cell LEF gives the area", "[kit]") {
    std::cout << "kit: cell sizes\n";
    auto size = dewl::kit::readCellSize(dewl::kit::cellLefPath(), "sky130_fd_sc_hd__lpflow_isobufsrc_4");
    CHECK_THAT(size.width, WithinRel(5.06, 1e-12));
    CHECK_THAT(size.height, WithinRel(2.72, 1e-12));
    CHECK_THAT(size.area(), WithinRel(5.06 * 2.72, 1e-12));

    std::string lef = "MACRO cell_a\n  SIZE 1.38 BY 2.72 ;\nEND cell_a\nMACRO cell_b\n  SIZE 1.x BY 2.72 ;\nEND cell_b\n"
                      "MACRO cell_c\n  CLASS CORE ;\nEND cell_c\n";
    std::string path = scratch("cells.lef", lef);
    CHECK_THAT(dewl::kit::readCellSize(path, "cell_a").area(), WithinRel(1.38 * 2.72, 1e-12));
    CHECK_THROWS_AS(dewl::kit::readCellSize(path, "cell_b"), dewl::Error);
    CHECK_THROWS_AS(dewl::kit::readCellSize(path, "cell_c"), dewl::Error);
    CHECK_THROWS_AS(dewl::kit::readCellSize(path, "cell_d"), dewl::Error);
    CHECK_THROWS_AS(dewl::kit::readCellSize("no_such_dir/missing.lef", "cell_a"), dewl::Error);
}

TEST_CASE("a macro is found by its whole name at the start of a line", "[kit]") {
    std::cout << "kit: macro names\n";
    std::string lef = "# MACRO in_comment\nMACRO cell_a\n  SIZE 1.38 BY 2.72 ;\nEND cell_a\n  MACRO   cell_b12\nEND cell_b12\n"
                      "MACROcell_c\nPIN MACRO cell_d\nMACRO cell_e";
    std::string path = scratch("names.lef", lef);
    CHECK(dewl::kit::hasMacro(path, "cell_a"));
    CHECK(dewl::kit::hasMacro(path, "cell_b12"));
    CHECK(dewl::kit::hasMacro(path, "cell_e"));
    CHECK_FALSE(dewl::kit::hasMacro(path, "cell_b1"));
    CHECK_FALSE(dewl::kit::hasMacro(path, "cell_b123"));
    CHECK_FALSE(dewl::kit::hasMacro(path, "in_comment"));
    CHECK_FALSE(dewl::kit::hasMacro(path, "cell_c"));
    CHECK_FALSE(dewl::kit::hasMacro(path, "cell_d"));
    CHECK(dewl::kit::hasMacro(dewl::kit::cellLefPath(), "sky130_fd_sc_hd__lpflow_isobufsrc_4"));
    CHECK_FALSE(dewl::kit::hasMacro(dewl::kit::cellLefPath(), "nokit_inv_1"));
    CHECK_THROWS_AS(dewl::kit::hasMacro("no_such_dir/missing.lef", "cell_a"), dewl::Error);
}

TEST_CASE("a cell's subcircuit is read from any netlist", "[kit]") {
    std::cout << "kit: subcircuit reader\n";
    std::string text = "* two cells\n.SUBCKT other A Y VGND VPWR\nX0 Y A VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15\n"
                       ".ENDS\n.subckt inv_a A VGND VNB\n+ VPB VPWR Y\nX0 Y A VGND VNB sky130_fd_pr__nfet_01v8\n"
                       "+ w=0.42 l=0.15\nC0 A VGND 1e-16\n.ends inv_a\n";
    std::string path = scratch("cells.spice", text);
    auto subcircuit = dewl::kit::readSubcircuit(path, "INV_A");
    CHECK(subcircuit.name == "inv_a");
    CHECK(subcircuit.ports == std::vector<std::string>{"A", "VGND", "VNB", "VPB", "VPWR", "Y"});
    CHECK(subcircuit.body.find("w=0.42 l=0.15") != std::string::npos);
    CHECK(subcircuit.body.find("C0 A VGND") != std::string::npos);
    CHECK(subcircuit.body.find("other") == std::string::npos);
    CHECK(subcircuit.text.rfind(".subckt inv_a A VGND VNB VPB VPWR Y\n", 0) == 0);

    CHECK_THROWS_AS(dewl::kit::readSubcircuit(path, "nand_a"), dewl::Error);
    CHECK_THROWS_AS(dewl::kit::readSubcircuit(scratch("open.spice", ".subckt inv_a A Y\nX0 Y A 0 0 n\n"), "inv_a"),
                    dewl::Error);
    CHECK_THROWS_AS(dewl::kit::readSubcircuit(scratch("bare.spice", ".subckt inv_a\n.ends\n"), "inv_a"), dewl::Error);
    CHECK_THROWS_AS(dewl::kit::readSubcircuit("no_such_dir/missing.spice", "inv_a"), dewl::Error);
}
