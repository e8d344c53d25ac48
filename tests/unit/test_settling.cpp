// Far-end settling against a second simulation
#include <cmath>
#include <cstdio>
#include <filesystem>
#include <sstream>
#include <string>

#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_floating_point.hpp>

#include "kit/corner.hpp"
#include "spice/ngspice.hpp"
#include "timing/models.hpp"
#include "timing/net.hpp"

using Catch::Matchers::WithinRel;

namespace {

const std::string clkinv = "sky130_fd_sc_hd__lpflow_clkinvkapwr_2";

}  // namespace

TEST_CASE("a far end's 80 to 90 % part agrees with a second simulation", "[net][ngspice]") {
    // clkinvkapwr_2 driving 800 um of met1 into one more clkinvkapwr_2, whose output carries 20 fF, from a 302.5 ps
    // falling ramp. R_T alone gave 119.5 ps here against ngspice's 102.0 ps.
    const dewl::kit::Corner& corner = dewl::kit::corner("tt");
    INFO("the sample library build/lib/tt and the netlists of build/extracted must be there");
    REQUIRE(std::filesystem::exists("build/extracted/" + clkinv + ".spice"));
    dewl::timing::Models models = dewl::timing::Models::load("build/lib/tt", "tt", {clkinv}, {clkinv});
    REQUIRE(models.hasCell(clkinv));
    dewl::timing::NetSpec spec;
    spec.name = "settling";
    spec.driver = clkinv;
    spec.relatedPin = "A";
    spec.layer = "met1";
    spec.lengthUm = 800.0;
    spec.loads = {{clkinv, "A", 1}};
    spec.inputSlew = 302.5e-12;
    spec.inputRising = false;
    spec.loadOutput = 20e-15;
    dewl::timing::NetResult net = dewl::timing::timeNet(models, spec);
    double predicted = net.edge.tail * net.edge.slew;

    // The same stage at transistor level, its wire a 30-stage pi ladder of dewl's own R and C
    std::ostringstream deck;
    deck << "* far-end settling of clkinvkapwr_2 on met1 800 um\n" << dewl::kit::modelHeader(corner);
    deck << ".include \"" << std::filesystem::absolute("build/extracted/" + clkinv + ".spice").string() << "\"\n";
    deck << "Vsupply vdd 0 " << corner.vdd << "\n";
    double ramp = spec.inputSlew / 0.6;
    deck << "Vin in 0 PWL(0 " << corner.vdd << " 100p " << corner.vdd << " " << dewl::spice::number(100e-12 + ramp)
         << " 0)\n";
    deck << "Xdriver in vdd 0 0 vdd vdd n0 " << clkinv << "\n";
    for (int k = 0; k < 30; ++k) {
        deck << "R" << k << " n" << k << " n" << k + 1 << " " << dewl::spice::number(net.wireResistance / 30) << "\n";
        deck << "Ca" << k << " n" << k << " 0 " << dewl::spice::number(net.wireCapacitance / 60) << "\n";
        deck << "Cb" << k << " n" << k + 1 << " 0 " << dewl::spice::number(net.wireCapacitance / 60) << "\n";
    }
    deck << "Xload n30 vdd 0 0 vdd vdd out " << clkinv << "\nCout out 0 20f\n";
    deck << ".control\nset num_threads=1\ntran 1p 4n 0 1p\n";
    deck << "meas tran upper when v(n30)=" << 0.8 * corner.vdd << " rise=1\n";
    deck << "meas tran tail when v(n30)=" << 0.9 * corner.vdd << " rise=1\n";
    deck << ".endc\n.end\n";
    std::printf("settling: running ngspice on clkinvkapwr_2 with 800 um of met1\n");
    dewl::spice::RunOutput output = dewl::spice::run("build-test/settling", "settling", deck.str());
    auto figures = dewl::spice::figures(output);
    REQUIRE(figures.count("upper") == 1);
    REQUIRE(figures.count("tail") == 1);
    double simulated = figures["tail"] - figures["upper"];
    std::printf("settling: far end 80 to 90 %% in %.2f ps, ngspice %.2f ps\n", predicted * 1e12, simulated * 1e12);
    CHECK_THAT(predicted, WithinRel(simulated, 0.05));
}
