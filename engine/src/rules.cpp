// Kit rule table, device models and row template

#include <cmath>
#include <fstream>
#include <regex>
#include <sstream>

#include "engine.hpp"

namespace knitflop {

void fail(ExitCode code, const std::string& message) { throw EngineError(code, message); }

std::string read_file(const std::string& path) {
    std::ifstream stream(path, std::ios::binary);
    if (!stream) fail(bad_input, "cannot read " + path);
    std::ostringstream text;
    text << stream.rdbuf();
    return text.str();
}

Length to_nm(double um, Length grid, const std::string& what) {
    double nm = um * 1000.0;
    Length rounded = static_cast<Length>(std::llround(nm));
    if (std::fabs(nm - static_cast<double>(rounded)) > 1e-6 || (grid > 0 && rounded % grid != 0))
        fail(bad_input, what + " = " + std::to_string(um) + " um is off the " + std::to_string(grid) + " nm grid");
    return rounded;
}

static json parse_json(const std::string& path, const std::string& what) {
    std::string text = read_file(path);
    try {
        return json::parse(text);
    } catch (const json::exception& error) {
        fail(bad_input, what + " " + path + " is not JSON: " + error.what());
    }
}

Rules read_rules(const std::string& table_path) {
    Rules rules;
    rules.table_path = table_path;
    json document = parse_json(table_path, "rule table");
    if (!document.contains("drc_rules") || !document["drc_rules"].is_object())
        fail(bad_input, "rule table " + table_path + " has no drc_rules object");
    for (auto& [key, value] : document["drc_rules"].items())
        if (value.is_number()) rules.table[key] = value.get<double>();

    // Read the grid first
    auto number = [&](const std::string& key) {
        auto found = rules.table.find(key);
        if (found == rules.table.end()) fail(bad_input, "rule table has no " + key);
        return found->second;
    };
    rules.grid = static_cast<Length>(std::llround(number("grid") * 1000.0));
    auto take = [&](const std::string& key) { return to_nm(number(key), rules.grid, "rule " + key); };

    // Resolve every value the engine draws with
    rules.activ_space = take("Act_b");
    rules.activ_extension = take("Act_c");
    rules.gate_space = take("Gat_b");
    rules.gate_endcap = take("Gat_c");
    rules.gate_to_activ = take("Gat_d");
    rules.nmos_length_min = take("Gat_a1");
    rules.pmos_length_min = take("Gat_a2");
    rules.contact = take("Cnt_a");
    rules.contact_space = take("Cnt_b");
    rules.activ_enclosure = take("Cnt_c");
    rules.poly_enclosure = take("Cnt_d");
    rules.contact_poly_to_activ = take("Cnt_e");
    rules.contact_to_gate = take("Cnt_f");
    rules.psd_pactiv_enclosure = take("pSD_c");
    rules.psd_nactiv_space = take("pSD_d");
    rules.psd_pgate_enclosure = take("pSD_i");
    rules.psd_ngate_space = take("pSD_j");
    rules.nwell_pactiv_enclosure = take("NW_c");
    rules.nwell_nactiv_space = take("NW_d");
    rules.metal1_width = take("M1_a");
    rules.metal1_space = take("M1_b");
    rules.metal1_enclosure = take("M1_c");
    rules.metal1_endcap = take("M1_c1");
    rules.metal1_wide_space = take("M1_e");
    rules.via1 = take("V1_a");
    rules.via1_space = take("V1_b");
    rules.via1_enclosure = take("V1_c");
    rules.via1_endcap = take("V1_c1");
    rules.metal2_width = take("Mn_a");
    rules.metal2_space = take("Mn_b");
    rules.metal2_enclosure = take("Mn_c");

    // The table has no Metal2 endcap key of its own: Vn_c1 is the Metal(n) endcap
    // enclosure of Via(n), which the deck checks at the same value for Via1 in Metal2
    rules.metal2_endcap = take("Vn_c1");

    rules.metal1_area = number("M1_d") * 1e6;
    rules.metal2_area = number("Mn_d") * 1e6;

    // Record the values as the engine holds them, for the cache key
    rules.resolved = {
        {"Act_b", rules.activ_space}, {"Act_c", rules.activ_extension}, {"Gat_b", rules.gate_space},
        {"Gat_c", rules.gate_endcap}, {"Gat_d", rules.gate_to_activ}, {"Gat_a1", rules.nmos_length_min},
        {"Gat_a2", rules.pmos_length_min}, {"Cnt_a", rules.contact}, {"Cnt_b", rules.contact_space},
        {"Cnt_c", rules.activ_enclosure}, {"Cnt_d", rules.poly_enclosure}, {"Cnt_e", rules.contact_poly_to_activ},
        {"Cnt_f", rules.contact_to_gate}, {"pSD_c", rules.psd_pactiv_enclosure}, {"pSD_d", rules.psd_nactiv_space},
        {"pSD_i", rules.psd_pgate_enclosure}, {"pSD_j", rules.psd_ngate_space}, {"NW_c", rules.nwell_pactiv_enclosure},
        {"NW_d", rules.nwell_nactiv_space}, {"M1_a", rules.metal1_width}, {"M1_b", rules.metal1_space},
        {"M1_c", rules.metal1_enclosure}, {"M1_c1", rules.metal1_endcap}, {"M1_e", rules.metal1_wide_space},
        {"V1_a", rules.via1}, {"V1_b", rules.via1_space}, {"V1_c", rules.via1_enclosure}, {"V1_c1", rules.via1_endcap},
        {"Mn_a", rules.metal2_width}, {"Mn_b", rules.metal2_space}, {"Mn_c", rules.metal2_enclosure},
        {"Vn_c1", rules.metal2_endcap}, {"grid", rules.grid},
        {"M1_d_nm2", static_cast<Length>(std::llround(rules.metal1_area))},
        {"Mn_d_nm2", static_cast<Length>(std::llround(rules.metal2_area))}};
    return rules;
}

std::map<std::string, DeviceModel> read_models(const std::string& library_path, const Rules& rules) {
    std::string text = read_file(library_path);
    std::map<std::string, DeviceModel> models;

    // Find each low-voltage MOS subcircuit and its wmin parameter
    for (auto [name, pmos] : {std::pair<std::string, bool>{"sg13_lv_nmos", false}, {"sg13_lv_pmos", true}}) {
        std::regex head("\\.subckt\\s+" + name + "\\b", std::regex::icase);
        std::smatch found;
        if (!std::regex_search(text, found, head))
            fail(bad_input, "model library " + library_path + " has no subcircuit " + name);
        std::string rest = text.substr(found.position(0));
        std::size_t end = rest.find(".ends");
        std::string body = rest.substr(0, end);
        std::smatch wmin;
        if (!std::regex_search(body, wmin, std::regex("wmin\\s*=\\s*([0-9.eE+-]+)")))
            fail(bad_input, "subcircuit " + name + " in " + library_path + " has no wmin");
        double metres = std::stod(wmin[1].str());
        DeviceModel model;
        model.name = name;
        model.pmos = pmos;
        model.width_min = to_nm(metres * 1e6, rules.grid, name + " wmin");
        model.length_min = pmos ? rules.pmos_length_min : rules.nmos_length_min;
        models[name] = model;
    }
    return models;
}

Template read_template(const std::string& path) {
    Template row_template;
    row_template.path = path;
    row_template.text = read_file(path);
    json document;
    try {
        document = json::parse(row_template.text);
    } catch (const json::exception& error) {
        fail(bad_input, "template " + path + " is not JSON: " + error.what());
    }

    // Read values by dotted key
    auto value = [&](const std::string& dotted) -> const json& {
        const json* node = &document;
        std::stringstream parts(dotted);
        std::string part;
        while (std::getline(parts, part, '.')) {
            if (!node->is_object() || !node->contains(part)) fail(bad_input, "template " + path + " has no " + dotted);
            node = &(*node)[part];
        }
        return *node;
    };
    double grid_um = value("grid").get<double>();
    Length grid = static_cast<Length>(std::llround(grid_um * 1000.0));
    row_template.grid = grid;
    auto nm = [&](const std::string& dotted) { return to_nm(value(dotted).get<double>(), grid, "template " + dotted); };

    row_template.height = nm("row.height");
    row_template.site_width = nm("row.site_width");
    row_template.vss_rail_y0 = nm("rails.VSS.y0");
    row_template.vss_rail_y1 = nm("rails.VSS.y1");
    row_template.vdd_rail_y0 = nm("rails.VDD.y0");
    row_template.vdd_rail_y1 = nm("rails.VDD.y1");
    row_template.nwell_y0 = nm("nwell.side_y0");
    row_template.nwell_y1 = nm("nwell.y1");
    row_template.nwell_left = nm("nwell.overhang.left");
    row_template.nwell_right = nm("nwell.overhang.right");
    row_template.psd_left = nm("psd.overhang.left");
    row_template.psd_right = nm("psd.overhang.right");
    row_template.track_pitch = nm("tracks.pitch");
    row_template.track_offset = nm("tracks.offset");

    // Read the pSD regions by name
    bool tie = false, pmos = false;
    for (const json& region : value("psd.regions")) {
        std::string name = region.value("name", "");
        Length y0 = to_nm(region.at("side_y0").get<double>(), grid, "template psd " + name);
        Length y1 = to_nm(region.at("y1").get<double>(), grid, "template psd " + name);
        if (name == "tie") { row_template.psd_tie_y0 = y0; row_template.psd_tie_y1 = y1; tie = true; }
        if (name == "pmos") { row_template.psd_pmos_y0 = y0; row_template.psd_pmos_y1 = y1; pmos = true; }
    }
    if (!tie || !pmos) fail(bad_input, "template " + path + " lacks the tie or pmos pSD region");

    // Read the ties per rail
    bool vss = false, vdd = false;
    for (const json& strip : value("ties")) {
        std::string net = strip.at("net").get<std::string>();
        Length y0 = to_nm(strip.at("activ").at("y0").get<double>(), grid, "template tie");
        Length y1 = to_nm(strip.at("activ").at("y1").get<double>(), grid, "template tie");
        const json& contact = strip.at("contact");
        row_template.tie_contact = to_nm(contact.at("size").get<double>(), grid, "template tie contact");
        row_template.tie_contact_x0 = to_nm(contact.at("x0").get<double>(), grid, "template tie contact");
        row_template.tie_contact_pitch = to_nm(contact.at("pitch").get<double>(), grid, "template tie contact");
        Length y = to_nm(contact.at("y").get<double>(), grid, "template tie contact");
        if (net == "VSS") { row_template.vss_tie_y0 = y0; row_template.vss_tie_y1 = y1; row_template.vss_contact_y = y; vss = true; }
        if (net == "VDD") { row_template.vdd_tie_y0 = y0; row_template.vdd_tie_y1 = y1; row_template.vdd_contact_y = y; vdd = true; }
    }
    if (!vss || !vdd) fail(bad_input, "template " + path + " lacks a VSS or VDD tie");

    // Read the layer map
    for (auto& [name, pair] : value("layers").items())
        row_template.layers[name] = {pair.at(0).get<int>(), pair.at(1).get<int>()};
    return row_template;
}

}  // namespace knitflop
