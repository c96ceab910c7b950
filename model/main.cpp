// ----------------------------------------------------------------------------
// main.cpp : step clock and parameter file of the lane model
// ----------------------------------------------------------------------------

#include <cctype>
#include <cerrno>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <cstring>
#include <fstream>
#include <map>
#include <memory>
#include <string>

#include "Vrx_lane_tb.h"
#include "Vrx_lane_tb__Dpi.h"
#include "verilated.h"

namespace {

struct Parameter {
    double value;
    int    line;
    bool   used;
};

std::map<std::string, Parameter> parameters;

// ----------------------------------------------------------------------------
// Parameter file
// ----------------------------------------------------------------------------

std::string trim(const std::string& text) {
    const auto first = text.find_first_not_of(" \t\r");
    if (first == std::string::npos) return "";
    const auto last = text.find_last_not_of(" \t\r");
    return text.substr(first, last - first + 1);
}

bool is_name(const std::string& text) {
    if (text.empty() || !(std::isalpha(static_cast<unsigned char>(text[0])) || text[0] == '_'))
        return false;
    for (const char c : text)
        if (!(std::isalnum(static_cast<unsigned char>(c)) || c == '_')) return false;
    return true;
}

bool load_parameters(const std::string& path) {
    std::ifstream file(path);
    if (!file) {
        std::fprintf(stderr, "%s: cannot open the parameter file\n", path.c_str());
        return false;
    }

    std::string text;
    int number = 0;
    while (std::getline(file, text)) {
        ++number;
        const auto hash = text.find('#');
        if (hash != std::string::npos) text.erase(hash);
        text = trim(text);
        if (text.empty()) continue;

        const auto equals = text.find('=');
        const std::string name = trim(text.substr(0, equals));
        const std::string value_text =
            equals == std::string::npos ? "" : trim(text.substr(equals + 1));
        if (equals == std::string::npos || !is_name(name) || value_text.empty()) {
            std::fprintf(stderr, "%s, line %d: expected 'name = value'\n", path.c_str(), number);
            return false;
        }

        char* end = nullptr;
        errno = 0;
        const double value = std::strtod(value_text.c_str(), &end);
        if (*end != '\0' || errno == ERANGE || !std::isfinite(value)) {
            std::fprintf(stderr, "%s, line %d: '%s' is not a number\n", path.c_str(), number,
                         value_text.c_str());
            return false;
        }

        const auto [entry, added] = parameters.emplace(name, Parameter{value, number, false});
        if (!added) {
            std::fprintf(stderr, "%s, line %d: %s is already given on line %d\n", path.c_str(),
                         number, name.c_str(), entry->second.line);
            return false;
        }
    }
    if (file.bad()) {
        std::fprintf(stderr, "%s: read error\n", path.c_str());
        return false;
    }
    return true;
}

}  // namespace

extern "C" int rx_param_lookup(const char* name, double* value) {
    const auto found = parameters.find(name);
    if (found == parameters.end()) return 0;
    found->second.used = true;
    *value = found->second.value;
    return 1;
}

// ----------------------------------------------------------------------------
// Run
// ----------------------------------------------------------------------------

int main(int argc, char** argv) {
    const auto context = std::make_unique<VerilatedContext>();
    context->commandArgs(argc, argv);

    const std::string prefix = "+params=";
    const std::string argument = context->commandArgsPlusMatch("params=");
    if (argument.compare(0, prefix.size(), prefix) != 0 || argument.size() == prefix.size()) {
        std::fprintf(stderr, "no parameter file, give +params=FILE\n");
        return 1;
    }
    const std::string path = argument.substr(prefix.size());
    if (!load_parameters(path)) return 1;

    const auto top = std::make_unique<Vrx_lane_tb>(context.get());
    top->clk = 0;
    top->eval();

    // Check for unused names only after the initial blocks have looked up theirs.
    bool unknown = false;
    for (const auto& [name, parameter] : parameters) {
        if (!parameter.used) {
            std::fprintf(stderr, "%s, line %d: unknown name %s\n", path.c_str(), parameter.line,
                         name.c_str());
            unknown = true;
        }
    }
    if (unknown) return 1;

    while (!top->done && !context->gotFinish()) {
        top->clk = 1;
        top->eval();
        top->clk = 0;
        top->eval();
    }
    top->final();
    return context->gotError() ? 1 : 0;
}
