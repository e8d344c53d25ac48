// Views written by the timing commands
#pragma once

#include <string>

#include <CLI/CLI.hpp>

#include "kit/cells.hpp"
#include "timing/net.hpp"
#include "views/design.hpp"

namespace dewl::cli {

struct ViewOptions {
    std::string out;
    std::string tol = "3%";
};

// Add --out (defaulting to `folder`) and --tol
void addViewOptions(CLI::App* command, ViewOptions& options, const std::string& folder);

// An instance timed from `pin` to the cell's output, its other inputs tied to the arc's side state
views::Instance viewInstance(const std::string& name, const kit::Cell& cell, const std::string& pin,
                             const std::string& inputNet, const std::string& outputNet);

// A wire from the rising and the falling load-pin edge of one net
views::Wire viewWire(const std::string& name, const std::string& driver, const std::vector<std::string>& loads,
                     const timing::NetResult& rise, const timing::NetResult& fall);

// Write the views and say where they went
void writeViews(const ViewOptions& options, const views::Design& design);

}  // namespace dewl::cli
