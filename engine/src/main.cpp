// knitflop layout engine command line

#include <cstdio>
#include <cstdlib>
#include <fstream>
#include <iomanip>
#include <iostream>
#include <sstream>

#include <openssl/evp.h>

#include "solver.hpp"

namespace knitflop {

namespace {

const char* usage =
    "usage: knitflop_engine solve PROBLEM.json --template TEMPLATE.json --out SOLUTION.json\n"
    "       knitflop_engine key PROBLEM.json --template TEMPLATE.json\n"
    "Reads the kit's rule table and MOS model library under $PDK_ROOT/KIT at run time.\n"
    "Exit codes: 0 solved and proved, 1 bad input, 2 unsat, 3 undecided, 4 resource limit reached.\n";

// Kit files the engine reads, relative to $PDK_ROOT/KIT
struct KitFiles {
    std::string rules, models;
};

KitFiles kit_files(const std::string& kit) {
    if (kit == "ihp-sg13g2")
        return {"libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json",
                "libs.tech/ngspice/models/sg13g2_moslv_mod.lib"};
    fail(bad_input, "problem.kit: unknown kit " + kit);
}

std::string peek_kit(const std::string& path) {
    std::string text = read_file(path);
    try {
        json document = json::parse(text);
        if (document.is_object() && document.contains("kit") && document["kit"].is_string())
            return document["kit"].get<std::string>();
    } catch (const json::exception& error) {
        fail(bad_input, "problem " + path + " is not JSON: " + error.what());
    }
    fail(bad_input, "problem.kit: missing");
}

// Digest a string with SHA-256 through OpenSSL, in hex
std::string sha256_hex(const std::string& data) {
    unsigned char digest[EVP_MAX_MD_SIZE];
    unsigned int size = 0;
    if (EVP_Digest(data.data(), data.size(), digest, &size, EVP_sha256(), nullptr) != 1 || size != 32)
        fail(bad_input, "cache key: OpenSSL's SHA-256 digest failed");
    std::ostringstream hex;
    for (unsigned int index = 0; index < size; ++index)
        hex << std::hex << std::setw(2) << std::setfill('0') << static_cast<unsigned int>(digest[index]);
    return hex.str();
}

std::string cache_key(const Problem& problem, const Rules& rules, const Template& row_template) {
    json resolved(rules.resolved);
    std::string binary = read_file("/proc/self/exe");
    return sha256_hex("problem\n" + problem.text + "\nrules\n" + resolved.dump() + "\ntemplate\n" +
                      row_template.text + "\nengine\n" + sha256_hex(binary));
}

int run(int argc, char** argv) {
    if (argc < 3) fail(bad_input, std::string("missing arguments\n") + usage);
    std::string command = argv[1], problem_path = argv[2], template_path, out_path;
    for (int index = 3; index < argc; ++index) {
        std::string option = argv[index];
        if (index + 1 >= argc) fail(bad_input, option + " needs a value");
        if (option == "--template") template_path = argv[++index];
        else if (option == "--out") out_path = argv[++index];
        else fail(bad_input, "unknown option " + option);
    }
    if (command != "solve" && command != "key") fail(bad_input, "unknown command " + command + "\n" + usage);
    if (template_path.empty()) fail(bad_input, "--template is required");
    if (command == "solve" && out_path.empty()) fail(bad_input, "--out is required");

    // Read the kit's tables, the template and the problem
    const char* root = std::getenv("PDK_ROOT");
    if (!root || !*root) fail(bad_input, "PDK_ROOT is not set");
    std::string kit = peek_kit(problem_path);
    KitFiles files = kit_files(kit);
    std::string kit_root = std::string(root) + "/" + kit + "/";
    Rules rules = read_rules(kit_root + files.rules);
    std::map<std::string, DeviceModel> models = read_models(kit_root + files.models, rules);
    Template row_template = read_template(template_path);
    Problem problem = read_problem(problem_path, models, rules);
    if (row_template.grid != rules.grid) fail(bad_input, "template grid differs from the rule table's");
    Row row = derive_row(rules, row_template, problem);

    std::string key = cache_key(problem, rules, row_template);
    if (command == "key") {
        std::cout << key << "\n";
        return solved;
    }

    // Solve each primitive, then the cell, under one budget
    Budget budget{problem.rlimit, 0, problem.seed};
    std::cout << "knitflop_engine: " << problem.cell << ": " << problem.primitives.size() << " primitives, "
              << problem.devices.size() << " devices, rlimit " << problem.rlimit << ", seed " << problem.seed << "\n";
    // Solve each primitive without crossed slots. Gates of two nets may share a slot, each with its
    // own poly, which narrows the placement, but their contacts crowd the Metal1 tracks over the
    // primitive and the cell then routes wider.
    std::vector<PrimitiveSolution> primitives;
    json statistics = {{"primitive", json::array()}};
    for (std::size_t index = 0; index < problem.primitives.size(); ++index) {
        primitives.push_back(solve_primitive(problem, rules, row, row_template, budget, static_cast<int>(index), false));
        statistics["primitive"].push_back(primitives.back().stats);
        print_statistics(primitives.back().stats);
    }
    CellSolution cell = solve_cell(problem, rules, row, row_template, budget, primitives);
    statistics["cell"] = cell.stats;
    statistics["routing"] = cell.route.stats;
    print_statistics(cell.stats);
    print_statistics(cell.route.stats);
    statistics["rlimit_used"] = budget.used;
    statistics["rlimit"] = budget.limit;

    // Write the solution whole, or nothing
    json solution = draw(problem, rules, row, row_template, primitives, cell);
    solution["generated_by"] = "knitflop_engine";
    solution["key"] = key;
    solution["rules"] = rules.resolved;
    solution["statistics"] = statistics;
    std::string partial = out_path + ".partial";
    {
        std::ofstream stream(partial);
        stream << solution.dump(1) << "\n";
        if (!stream) fail(bad_input, "cannot write " + partial);
    }
    if (std::rename(partial.c_str(), out_path.c_str()) != 0) fail(bad_input, "cannot write " + out_path);
    std::cout << "knitflop_engine: " << problem.cell << ": width " << cell.width / 1000.0 << " um ("
              << cell.stats["sites"] << " sites; placement " << cell.stats["placement_sites"]
              << " sites, proved least for its passing length), breaks " << cell.breaks << " (least among tied chains), Metal2 jumpers "
              << cell.route.jumpers << ", rlimit used " << budget.used << " of " << budget.limit << "\n";
    return solved;
}

}  // namespace

}  // namespace knitflop

int main(int argc, char** argv) {
    std::cout << std::unitbuf;
    try {
        return knitflop::run(argc, argv);
    } catch (const knitflop::EngineError& error) {
        std::cerr << "knitflop_engine: error: " << error.what() << "\n";
        return error.code;
    } catch (const z3::exception& error) {
        std::cerr << "knitflop_engine: error: z3: " << error.msg() << "\n";
        return knitflop::undecided;
    } catch (const std::exception& error) {
        std::cerr << "knitflop_engine: error: " << error.what() << "\n";
        return knitflop::bad_input;
    }
}
