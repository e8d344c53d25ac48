// Receiver capacitance under shaped inputs
#include <cmath>
#include <iostream>
#include <limits>

#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_floating_point.hpp>
#include <catch2/matchers/catch_matchers_string.hpp>

#include "char/characterise.hpp"
#include "model/cell.hpp"
#include "shared.hpp"
#include "timing/receiver.hpp"
#include "util/error.hpp"
#include "views/receivers.hpp"

using Catch::Matchers::ContainsSubstring;
using Catch::Matchers::WithinAbs;
using Catch::Matchers::WithinRel;
using dewl::model::ReceiverTable;
using dewl::timing::ReceiverValue;
using dewl::timing::receiverAt;
using dewl::timing::receiverClamped;
namespace ch = dewl::characterise;

namespace {

// Ramp and shaped tables whose every corner differs, both from an open output
ReceiverTable shapedTable() {
    ReceiverTable table = dewl::test::rampReceiver(
        {10e-12, 100e-12, 1e-9}, {0.0, 10e-15, 100e-15},
        {{2.0e-15, 1.8e-15, 1.5e-15}, {2.6e-15, 2.3e-15, 1.9e-15}, {3.5e-15, 3.1e-15, 2.4e-15}},
        {{4.0e-15, 3.6e-15, 2.9e-15}, {3.1e-15, 2.8e-15, 2.2e-15}, {5.2e-15, 4.4e-15, 3.3e-15}});
    table.rampSplit = 0.5;
    table.shapeSplit = 0.7;
    table.shapedSlews = {10e-12, 1e-9};
    table.shapedLoads = {0.0, 100e-15};
    table.shapedFirst = {{2.2e-15, 1.6e-15}, {3.7e-15, 2.7e-15}};
    table.shapedSecond = {{4.9e-15, 3.0e-15}, {6.1e-15, 3.8e-15}};
    return table;
}

std::string scratch(const std::string& name, const std::string& text) {
    return dewl::test::scratch("dewl_test_receiver_shape", name, text);
}

}  // namespace

TEST_CASE("a receiver table blends in its shaped table by the input's split", "[receiver][shape]") {
    std::cout << "receiver shape: blending the ramp's and the shape's tables\n";
    ReceiverTable table = shapedTable();

    // Two thirds along the ramp's last slew interval and three quarters along its last load interval
    double rampFirst = (2.3 / 12 + 1.9 / 4 + 3.1 / 6 + 2.4 / 2) * 1e-15;
    double rampSecond = (2.8 / 12 + 2.2 / 4 + 4.4 / 6 + 3.3 / 2) * 1e-15;
    CHECK_THAT(receiverAt(table, 700e-12, 77.5e-15, 0.5, "shaped").first, WithinRel(rampFirst, 1e-12));

    // The shaped table's single interval at the same point
    double u = (700e-12 - 10e-12) / (1e-9 - 10e-12);
    double v = 0.775;
    auto bilinear = [&](double a, double b, double c, double d) {
        return (1 - u) * (1 - v) * a + (1 - u) * v * b + u * (1 - v) * c + u * v * d;
    };
    double shapeFirst = bilinear(2.2, 1.6, 3.7, 2.7) * 1e-15;
    double shapeSecond = bilinear(4.9, 3.0, 6.1, 3.8) * 1e-15;
    ReceiverValue shape = receiverAt(table, 700e-12, 77.5e-15, 0.7, "shaped");
    CHECK_THAT(shape.first, WithinRel(shapeFirst, 1e-12));
    CHECK_THAT(shape.second, WithinRel(shapeSecond, 1e-12));

    // A quarter of the way from the ramp to the shape, then held at either end
    ReceiverValue between = receiverAt(table, 700e-12, 77.5e-15, 0.55, "shaped");
    CHECK_THAT(between.first, WithinRel(0.75 * rampFirst + 0.25 * shapeFirst, 1e-12));
    CHECK_THAT(between.second, WithinRel(0.75 * rampSecond + 0.25 * shapeSecond, 1e-12));
    CHECK_THAT(receiverAt(table, 700e-12, 77.5e-15, 0.3, "shaped").second, WithinRel(rampSecond, 1e-12));
    CHECK_THAT(receiverAt(table, 700e-12, 77.5e-15, 0.95, "shaped").second, WithinRel(shapeSecond, 1e-12));

    // The first slew interval at an open output, and the corners
    double early = (55e-12 - 10e-12) / (1e-9 - 10e-12);
    ReceiverValue open = receiverAt(table, 55e-12, 0.0, 0.7, "shaped");
    CHECK_THAT(open.second, WithinRel(((1 - early) * 4.9 + early * 6.1) * 1e-15, 1e-12));
    CHECK_THAT(receiverAt(table, 55e-12, 0.0, 0.5, "shaped").second, WithinRel(3.55e-15, 1e-12));
    CHECK_THAT(receiverAt(table, 1e-9, 100e-15, 0.7, "shaped").first, WithinRel(2.7e-15, 1e-12));
    CHECK_THAT(receiverAt(table, 10e-12, 100e-15, 0.7, "shaped").second, WithinRel(3.0e-15, 1e-12));

    // A guess is clamped onto both tables alike
    CHECK_THAT(receiverClamped(table, 2e-9, 300e-15, 0.7, "shaped").second, WithinRel(3.8e-15, 1e-12));

    // A split that is not finite, or a load below an open output, fails
    CHECK_THROWS_WITH(receiverAt(table, 100e-12, 10e-15, std::numeric_limits<double>::quiet_NaN(), "shaped"),
                      ContainsSubstring("split"));
    CHECK_THROWS_WITH(receiverAt(table, 100e-12, -0.1e-15, 0.6, "shaped"), ContainsSubstring("output load"));
}

TEST_CASE("a garbled shaped receiver table fails", "[receiver][shape]") {
    std::cout << "receiver shape: refusals of garbled tables\n";
    CHECK_NOTHROW(dewl::model::checkReceiver(shapedTable(), "good"));

    ReceiverTable noPast = shapedTable();
    noPast.shapeSplit = 0.5;
    CHECK_THROWS_WITH(dewl::model::checkReceiver(noPast, "split"), ContainsSubstring("past the ramp's"));
    ReceiverTable shortSpan = shapedTable();
    shortSpan.shapedSlews.back() = 0.9e-9;
    CHECK_THROWS_WITH(dewl::model::checkReceiver(shortSpan, "span"), ContainsSubstring("span"));
    ReceiverTable shortRow = shapedTable();
    shortRow.shapedSecond[1].pop_back();
    CHECK_THROWS_WITH(dewl::model::checkReceiver(shortRow, "row"), ContainsSubstring("row has 1 values"));
    ReceiverTable orphan = shapedTable();
    orphan.shapeSplit = 0.0;
    CHECK_THROWS_WITH(dewl::model::checkReceiver(orphan, "orphan"), ContainsSubstring("needs its split"));
    ReceiverTable negative = shapedTable();
    negative.loads.front() = -1e-15;
    CHECK_THROWS_WITH(dewl::model::checkReceiver(negative, "negative"), ContainsSubstring("not negative"));
}

TEST_CASE("the split of an edge follows its crossings", "[receiver][shape]") {
    std::cout << "receiver shape: splits of a ramp, an exponential and the line's far end\n";

    // A ramp between 20 and 80 %, and 1 - exp(-t), whose crossings are -ln 0.8, ln 2 and ln 5
    CHECK_THAT(dewl::model::inputSplit(0.2, 0.5, 0.8), WithinRel(0.5, 1e-12));
    double exponential = dewl::model::inputSplit(-std::log(0.8), std::log(2.0), std::log(5.0));
    CHECK_THAT(exponential, WithinRel(std::log(2.5) / std::log(4.0), 1e-12));
    CHECK_THROWS_AS(dewl::model::inputSplit(0.5, 0.2, 0.8), dewl::Error);
    CHECK_THROWS_AS(dewl::model::inputSplit(0.2, 0.8, 0.8), dewl::Error);

    // The line's far end after a short ramp; 0.657 comes from its series evaluated apart from dewl, at 20, 50 and 80 %
    ch::InputShape shape = ch::lineShape(0.01, 0.2, 0.8);
    double split = dewl::model::inputSplit(ch::shapeCrossing(shape, 0.2), ch::shapeCrossing(shape, 0.5),
                                           ch::shapeCrossing(shape, 0.8));
    std::cout << "receiver shape: the line's split is " << split << "\n";
    CHECK_THAT(split, WithinAbs(0.657, 0.002));
    CHECK_THAT(ch::shapeCrossing(shape, 0.8) - ch::shapeCrossing(shape, 0.2), WithinRel(1.0, 1e-3));

    // Crossings between samples follow the straight line the PWL source draws
    ch::InputShape two{{0.0, 1.0, 3.0}, {0.0, 0.4, 1.0}, 0.0, 3.0};
    CHECK_THAT(ch::shapeCrossing(two, 0.2), WithinRel(0.5, 1e-12));
    CHECK_THAT(ch::shapeCrossing(two, 0.7), WithinRel(2.0, 1e-12));
    CHECK_THROWS_AS(ch::shapeCrossing(two, 1.0), dewl::Error);
    CHECK_THROWS_AS(ch::shapeCrossing(two, 0.0), dewl::Error);
    CHECK_THROWS_AS(ch::shapeCrossing(ch::InputShape{}, 0.5), dewl::Error);
}

TEST_CASE("receiver files round trip, and a missing or garbled one fails", "[receiver][shape][files]") {
    std::cout << "receiver shape: receiver files\n";
    dewl::views::ReceiverShapes shapes{"tt", "nokit_inv_1", {{"A", {shapedTable(), shapedTable()}}}};
    shapes.pins["A"].second.shapedSecond[0][0] = 5.5e-15;
    std::string path = scratch("inv.json", dewl::views::receiverText(shapes));
    dewl::views::ReceiverShapes back = dewl::views::readReceiverShapes(path);
    CHECK(back.cell == "nokit_inv_1");
    CHECK(back.corner == "tt");
    REQUIRE(back.pins.count("A") == 1);
    CHECK(back.pins["A"].second.shapedSecond[0][0] == 5.5e-15);
    CHECK(back.pins["A"].first.shapeSplit == 0.7);

    // The shaped part joins a Liberty table whose ends it matches to within the Liberty's printed digits
    ReceiverTable liberty = shapedTable();
    liberty.shapeSplit = 0.0;
    liberty.shapedSlews.clear();
    liberty.shapedLoads.clear();
    liberty.shapedFirst.clear();
    liberty.shapedSecond.clear();
    liberty.slews.back() = 1e-9 * (1 + 1e-8);
    dewl::views::addShape(liberty, back.pins["A"].first, "A rise");
    CHECK(liberty.shapedSlews.back() == liberty.slews.back());
    CHECK_THAT(receiverAt(liberty, 1e-9, 100e-15, 0.7, "A").first, WithinRel(2.7e-15, 1e-6));
    ReceiverTable narrow = liberty;
    narrow.slews.back() = 1.1e-9;
    CHECK_THROWS_WITH(dewl::views::addShape(narrow, back.pins["A"].first, "A rise"), ContainsSubstring("span"));

    // Missing, cut, foreign and garbled files fail
    CHECK_THROWS_AS(dewl::views::readReceiverShapes(path + ".missing"), dewl::Error);
    std::string text = dewl::views::receiverText(shapes);
    CHECK_THROWS_AS(dewl::views::readReceiverShapes(scratch("cut.json", text.substr(0, text.size() / 2))), dewl::Error);
    std::string foreign = text;
    foreign.replace(foreign.find("dewl receiver shapes"), 20, "dewl something else!");
    CHECK_THROWS_WITH(dewl::views::readReceiverShapes(scratch("foreign.json", foreign)),
                      ContainsSubstring("not a dewl receiver file"));
    std::string negative = text;
    negative.replace(negative.find("5.5e-15"), 7, "-5.5e-15");
    CHECK_THROWS_AS(dewl::views::readReceiverShapes(scratch("negative.json", negative)), dewl::Error);
}
