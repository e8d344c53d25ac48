// dewl entry point
#include <iostream>

#include "cli/commands.hpp"
#include "util/error.hpp"

int main(int argc, char** argv) {
    CLI::App app{"dewl: wire delay and cell characterisation for sky130 lpflow cells"};
    app.require_subcommand(1);
    dewl::cli::addPole(app);
    dewl::cli::addLadder(app);
    dewl::cli::addTable(app);
    dewl::cli::addChar(app);
    dewl::cli::addNet(app);
    dewl::cli::addPath(app);
    dewl::cli::addRing(app);
    dewl::cli::addVerify(app);
    try {
        app.parse(argc, argv);
    } catch (const CLI::ParseError& error) {
        return app.exit(error);
    } catch (const dewl::Error& error) {
        std::cerr << "dewl: " << error.what() << "\n";
        return 1;
    } catch (const std::exception& error) {
        std::cerr << "dewl: internal error: " << error.what() << "\n";
        return 3;
    }
    return 0;
}
