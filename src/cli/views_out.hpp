// Views written by the timing commands
#pragma once

#include <string>

#include <CLI/CLI.hpp>

#include "timing/net.hpp"
#include "views/design.hpp"

namespace dewl::cli {

struct ViewOptions {
    std::string out;
    std::string tol = "3%";
};

// Add --out (defaulting to `folder`) and --tol
void addViewOptions(CLI::App* command, ViewOptions& options, const std::string& folder);

// A wire from the rising and the falling load-pin edge of one net
views::Wire viewWire(const std::string& name, const std::string& driver, const std::vector<std::string>& loads,
                     const timing::NetResult& rise, const timing::NetResult& fall);

// Write the views and say where they went
void writeViews(const ViewOptions& options, const views::Design& design);

}  // namespace dewl::cli
