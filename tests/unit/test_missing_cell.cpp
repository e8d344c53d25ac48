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
#include "kit/corner.hpp"
#include "kit/libheader.hpp"
#include "util/error.hpp"
#include "util/files.hpp"

using Catch::Matchers::ContainsSubstring;
namespace fs = std::filesystem;

namespace {

const std::string isobufsrc = "sky130_fd_sc_hd__lpflow_isobufsrc_4";
const std::string inputiso = "sky130_fd_sc_hd__lpflow_inputiso1p_1";
const std::string clkinv = "sky130_fd_sc_hd__lpflow_clkinvkapwr_2";
const std::string uncatalogued = "sky130_fd_sc_hd__lpflow_inputisolatch_1";
const std::string unsampled = "sky130_fd_sc_hd__lpflow_isobufsrc_8";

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

// The sample library without one cell, written from the others' model files as dewl char keeps them
std::string folderWithout(const std::string& cell) {
    namespace ch = dewl::characterise;
    std::string folder = "build-test/without_" + cell;
    fs::remove_all(folder);
    dewl::makeFolders(folder + "/cells");
    std::vector<ch::CellRecord> kept = ch::readFolder("build/lib/tt", "tt", {cell});
    INFO("the sample library build/lib/tt must be characterised first");
    REQUIRE(!kept.empty());
    std::vector<std::string> names;
    for (const auto& record : kept) {
        names.push_back(record.model.name);
        fs::copy_file(ch::cellFilePath("build/lib/tt", record.model.name), ch::cellFilePath(folder, record.model.name));
    }
    dewl::makeFolders(folder + "/drivers");
    for (const std::string& name : names)
        fs::copy_file(dewl::views::driverFilePath("build/lib/tt", name), dewl::views::driverFilePath(folder, name));

    const dewl::kit::Corner& corner = dewl::kit::corner("tt");
    ch::LibraryWrite write;
    write.folder = folder;
    write.command = "dewl char --cells " + names.front() + " --corner tt --out " + folder;
    write.library.name = "dewl_lpflow_tt";
    write.library.corner = corner.name;
    write.library.vdd = corner.vdd;
    write.library.temperature = corner.temperature;
    write.library.header = dewl::kit::readLibertyHeader(dewl::kit::kitLibertyPath(corner));
    write.cells = kept;
    write.carried = names;
    write.drivers.corner = corner.name;
    write.drivers.vdd = corner.vdd;
    ch::writeLibrary(write);
    return folder;
}

}  // namespace

TEST_CASE("a catalogue cell missing from the folder names the command that adds it", "[library][cli]") {
    std::cout << "missing cell: messages by kit, catalogue and netlist\n";
    std::string netlists = (fs::temp_directory_path() / "dewl_test_netlists").string();
    fs::remove_all(netlists);
    dewl::makeFolders(netlists);

    // Without its extracted netlist the message names the extraction first
    std::string bare = messageOf("driver", inputiso, netlists);
    CHECK_THAT(bare, ContainsSubstring("driver: " + inputiso + " is not characterised in build/lib/tt"));
    CHECK_THAT(bare, ContainsSubstring("`signoff extract signoff/dewl.toml " + inputiso + "`"));
    CHECK_THAT(bare, ContainsSubstring("`build/dewl char --cells " + inputiso + " --corner tt --out build/lib/tt`"));

    // With it, only the dewl char command
    dewl::writeFileAtomic(netlists + "/" + inputiso + ".spice", "* stand-in\n");
    std::string ready = messageOf("load", inputiso, netlists);
    CHECK_THAT(ready, ContainsSubstring("load: " + inputiso + " is not characterised in build/lib/tt"));
    CHECK_THAT(ready, ContainsSubstring("`build/dewl char --cells " + inputiso + " --corner tt --out build/lib/tt`"));
    CHECK_THAT(ready, !ContainsSubstring("signoff extract"));

    // A catalogue cell outside the sample, a kit cell the catalogue refuses, and a name the kit does not have
    CHECK_THAT(messageOf("driver", unsampled, netlists),
               ContainsSubstring("`build/dewl char --cells " + unsampled + " --corner tt --out build/lib/tt`"));
    CHECK_THAT(messageOf("driver", uncatalogued, netlists),
               ContainsSubstring(uncatalogued + " is a kit cell, but it is not characterised in build/lib/tt") &&
                   ContainsSubstring("latch") && ContainsSubstring("cell catalogue") &&
                   !ContainsSubstring("dewl char --"));
    CHECK_THAT(messageOf("driver", "nokit_inv_1", netlists), ContainsSubstring("unknown cell 'nokit_inv_1'"));
}

TEST_CASE("dewl net and dewl path tell an uncharacterised kit cell from an unknown one", "[library][cli]") {
    std::cout << "missing cell: dewl net and dewl path\n";
    std::string folder = folderWithout(inputiso);
    const std::string wire = " --layer met2 --length 1500um --lib " + folder;

    auto [loadStatus, loadText] = runDewl("net --driver " + isobufsrc + " --load " + inputiso + wire);
    CHECK(loadStatus != 0);
    CHECK_THAT(loadText, ContainsSubstring("load: " + inputiso + " is not characterised in " + folder));
    CHECK_THAT(loadText, ContainsSubstring("`build/dewl char --cells " + inputiso + " --corner tt --out " + folder));
    CHECK_THAT(loadText, !ContainsSubstring("unknown cell"));

    auto [driverStatus, driverText] = runDewl("net --driver " + inputiso + " --load " + clkinv + wire);
    CHECK(driverStatus != 0);
    CHECK_THAT(driverText, ContainsSubstring("driver: " + inputiso + " is not characterised in " + folder));

    // The cells still in the folder time as before
    auto [goodStatus, goodText] = runDewl("net --driver " + isobufsrc + " --load " + clkinv + wire);
    CHECK(goodStatus == 0);
    CHECK_THAT(goodText, ContainsSubstring("delay 50 %"));

    auto [kitStatus, kitText] = runDewl("net --driver " + uncatalogued + " --load " + clkinv + wire);
    CHECK(kitStatus != 0);
    CHECK_THAT(kitText, ContainsSubstring(uncatalogued + " is a kit cell") && !ContainsSubstring("unknown cell"));

    auto [unknownStatus, unknownText] = runDewl("net --driver nokit_inv_1 --load " + clkinv + wire);
    CHECK(unknownStatus != 0);
    CHECK_THAT(unknownText, ContainsSubstring("unknown cell 'nokit_inv_1'"));

    auto [pathStatus, pathText] = runDewl("path --cells " + isobufsrc + "," + inputiso + "," + clkinv +
                                          " --wires met1:800um,met2:1500um --lib " + folder);
    CHECK(pathStatus != 0);
    CHECK_THAT(pathText, ContainsSubstring("cells: " + inputiso + " is not characterised in " + folder));

    auto [unknownPathStatus, unknownPathText] =
        runDewl("path --cells " + isobufsrc + ",nokit_inv_1 --wires met1:800um --lib " + folder);
    CHECK(unknownPathStatus != 0);
    CHECK_THAT(unknownPathText, ContainsSubstring("unknown cell 'nokit_inv_1'"));
}

TEST_CASE("every cell of the sample has fit nets, and every fit net's driver is catalogued", "[library]") {
    std::cout << "missing cell: sample cells against the fit nets\n";
    std::vector<dewl::characterise::FitNet> nets = dewl::characterise::readFitNets("tests/cases/fit_nets.csv");
    for (const std::string& cell : {isobufsrc, inputiso, clkinv}) {
        size_t count = 0;
        for (const auto& net : nets) count += net.driver == cell;
        INFO(cell);
        CHECK(count >= 2);
    }
    for (const auto& net : nets) CHECK_NOTHROW(dewl::kit::cell(net.driver));
}
