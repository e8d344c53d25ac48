// Cells missing from a library folder
#include <cstdlib>
#include <filesystem>
#include <iostream>
#include <string>

#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_string.hpp>

#include "char/driver.hpp"
#include "char/library.hpp"
#include "kit/cells.hpp"
#include "util/error.hpp"
#include "util/files.hpp"

using Catch::Matchers::ContainsSubstring;
namespace fs = std::filesystem;

namespace {

const std::string added = "sky130_fd_sc_hd__lpflow_isobufsrc_8";
const std::string uncatalogued = "sky130_fd_sc_hd__lpflow_isobufsrc_16";

std::string messageOf(const std::string& role, const std::string& cell, const std::string& netlistDir) {
    try {
        dewl::characterise::missingCell(role, cell, "build/lib/tt", "tt", netlistDir);
    } catch (const dewl::Error& error) {
        return error.what();
    }
    return "no error";
}

std::pair<int, std::string> runDewl(const std::string& arguments) {
    dewl::makeFolders("build-test");
    const std::string log = "build-test/missing_cell.log";
    std::cout << "running dewl " << arguments << "\n";
    int status = std::system((std::string(DEWL_BINARY) + " " + arguments + " > " + log + " 2>&1").c_str());
    return {status, dewl::readFile(log)};
}

}  // namespace

TEST_CASE("a kit cell missing from the folder names the command that adds it", "[library][cli]") {
    std::cout << "missing cell: messages by kit, catalogue and netlist\n";
    std::string netlists = (fs::temp_directory_path() / "dewl_test_netlists").string();
    fs::remove_all(netlists);
    dewl::makeFolders(netlists);

    // Without its extracted netlist the message names the extraction first
    std::string bare = messageOf("driver", added, netlists);
    CHECK_THAT(bare, ContainsSubstring("driver: " + added + " is not characterised in build/lib/tt"));
    CHECK_THAT(bare, ContainsSubstring("`signoff extract signoff/dewl.toml " + added + "`"));
    CHECK_THAT(bare, ContainsSubstring("`build/dewl char --cells " + added + " --corner tt --out build/lib/tt`"));

    // With it, only the dewl char command
    dewl::writeFileAtomic(netlists + "/" + added + ".spice", "* stand-in\n");
    std::string ready = messageOf("load", added, netlists);
    CHECK_THAT(ready, ContainsSubstring("load: " + added + " is not characterised in build/lib/tt"));
    CHECK_THAT(ready, ContainsSubstring("`build/dewl char --cells " + added + " --corner tt --out build/lib/tt`"));
    CHECK_THAT(ready, !ContainsSubstring("signoff extract"));

    // A kit cell dewl has no arcs for, and a name the kit does not have
    CHECK_THAT(messageOf("driver", uncatalogued, netlists),
               ContainsSubstring("kit cell") && ContainsSubstring("cell catalogue") &&
                   !ContainsSubstring("dewl char --"));
    CHECK_THAT(messageOf("driver", "nokit_inv_1", netlists), ContainsSubstring("unknown cell 'nokit_inv_1'"));
}

TEST_CASE("dewl net and dewl path tell an uncharacterised kit cell from an unknown one", "[library][cli]") {
    std::cout << "missing cell: dewl net and dewl path\n";
    const std::string wire = " --layer met2 --length 1500um --lib build/lib/tt";
    const std::string inputiso = "sky130_fd_sc_hd__lpflow_inputiso1p_1";

    auto [driverStatus, driverText] = runDewl("net --driver " + added + " --load " + inputiso + wire);
    CHECK(driverStatus != 0);
    CHECK_THAT(driverText, ContainsSubstring("driver: " + added + " is not characterised in build/lib/tt"));
    CHECK_THAT(driverText, ContainsSubstring("dewl char --cells " + added));
    CHECK_THAT(driverText, !ContainsSubstring("unknown cell"));

    auto [loadStatus, loadText] = runDewl("net --driver sky130_fd_sc_hd__lpflow_isobufsrc_4 --load " + added + wire);
    CHECK(loadStatus != 0);
    CHECK_THAT(loadText, ContainsSubstring("load: " + added + " is not characterised"));

    auto [unknownStatus, unknownText] = runDewl("net --driver nokit_inv_1 --load " + inputiso + wire);
    CHECK(unknownStatus != 0);
    CHECK_THAT(unknownText, ContainsSubstring("unknown cell 'nokit_inv_1'"));

    auto [pathStatus, pathText] = runDewl("path --cells sky130_fd_sc_hd__lpflow_isobufsrc_4," + added + "," + inputiso +
                                          " --wires met1:800um,met2:1500um --lib build/lib/tt");
    CHECK(pathStatus != 0);
    CHECK_THAT(pathText, ContainsSubstring(added + " is not characterised in build/lib/tt"));

    auto [unknownPathStatus, unknownPathText] =
        runDewl("path --cells sky130_fd_sc_hd__lpflow_isobufsrc_4,nokit_inv_1 --wires met1:800um --lib build/lib/tt");
    CHECK(unknownPathStatus != 0);
    CHECK_THAT(unknownPathText, ContainsSubstring("unknown cell 'nokit_inv_1'"));
}

TEST_CASE("every cell of the catalogue has fit nets, and every fit net's driver is catalogued", "[library]") {
    std::cout << "missing cell: catalogue against the fit nets\n";
    std::vector<dewl::characterise::FitNet> nets = dewl::characterise::readFitNets("tests/cases/fit_nets.csv");
    for (const dewl::kit::Cell& cell : dewl::kit::cells()) {
        size_t count = 0;
        for (const auto& net : nets) count += net.driver == cell.name;
        INFO(cell.name);
        CHECK(count >= 2);
    }
    for (const auto& net : nets) CHECK_NOTHROW(dewl::kit::cell(net.driver));
}
