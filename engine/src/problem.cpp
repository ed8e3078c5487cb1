// Cell problem reading and row geometry

#include <algorithm>
#include <cmath>

#include "engine.hpp"

namespace knitflop {

bool is_supply(const Problem& problem, const std::string& net) {
    return net == problem.power || net == problem.ground;
}

static const json& field(const json& node, const std::string& key, const std::string& where) {
    if (!node.is_object() || !node.contains(key)) fail(bad_input, where + "." + key + ": missing");
    return node.at(key);
}

static std::string text_field(const json& node, const std::string& key, const std::string& where) {
    const json& value = field(node, key, where);
    if (!value.is_string() || value.get<std::string>().empty())
        fail(bad_input, where + "." + key + ": not a name");
    return value.get<std::string>();
}

static double number_field(const json& node, const std::string& key, const std::string& where) {
    const json& value = field(node, key, where);
    if (!value.is_number()) fail(bad_input, where + "." + key + ": not a number");
    return value.get<double>();
}

Problem read_problem(const std::string& path, const std::map<std::string, DeviceModel>& models, const Rules& rules) {
    Problem problem;
    std::string text = read_file(path);
    json document;
    try {
        document = json::parse(text);
    } catch (const json::exception& error) {
        fail(bad_input, "problem " + path + " is not JSON: " + error.what());
    }
    problem.text = document.dump();
    if (!document.is_object()) fail(bad_input, "problem: not an object");
    if (document.value("format", "") != "knitflop-problem-1")
        fail(bad_input, "problem.format: expected knitflop-problem-1");

    // Read names and nets
    problem.cell = text_field(document, "cell", "problem");
    problem.kit = text_field(document, "kit", "problem");
    problem.power = text_field(document, "power", "problem");
    problem.ground = text_field(document, "ground", "problem");
    for (const json& port : field(document, "ports", "problem")) {
        if (!port.is_string()) fail(bad_input, "problem.ports: not a name");
        problem.ports.push_back(port.get<std::string>());
        problem.nets.insert(port.get<std::string>());
    }
    for (const std::string& supply : {problem.power, problem.ground})
        if (!problem.nets.count(supply)) fail(bad_input, "problem.ports: lacks the supply " + supply);
    for (const json& net : field(document, "nets", "problem")) {
        if (!net.is_string()) fail(bad_input, "problem.nets: not a name");
        if (!problem.nets.insert(net.get<std::string>()).second)
            fail(bad_input, "problem.nets: " + net.get<std::string>() + " is declared twice");
    }
    auto known = [&](const std::string& net, const std::string& where) {
        if (!problem.nets.count(net)) fail(bad_input, where + ": unknown net " + net);
        return net;
    };

    // Read the primitives and their devices
    std::set<std::string> device_names, primitive_names;
    const json& primitives = field(document, "primitives", "problem");
    if (!primitives.is_array() || primitives.empty()) fail(bad_input, "problem.primitives: empty");
    for (std::size_t p = 0; p < primitives.size(); ++p) {
        std::string where = "problem.primitives[" + std::to_string(p) + "]";
        Primitive primitive;
        primitive.name = text_field(primitives[p], "name", where);
        primitive.kind = text_field(primitives[p], "kind", where);
        if (!primitive_names.insert(primitive.name).second) fail(bad_input, where + ".name: duplicate " + primitive.name);
        const json& devices = field(primitives[p], "devices", where);
        if (!devices.is_array() || devices.empty() || devices.size() > 12)
            fail(bad_input, where + ".devices: a primitive holds 1 to 12 devices");
        for (std::size_t d = 0; d < devices.size(); ++d) {
            std::string at = where + ".devices[" + std::to_string(d) + "]";
            Device device;
            device.name = text_field(devices[d], "name", at);
            if (!device_names.insert(device.name).second) fail(bad_input, at + ".name: duplicate " + device.name);
            device.model = text_field(devices[d], "model", at);
            auto model = models.find(device.model);
            if (model == models.end()) fail(bad_input, at + ".model: no model named " + device.model);
            device.pmos = model->second.pmos;
            device.width = to_nm(number_field(devices[d], "w", at), rules.grid, at + ".w");
            device.length = to_nm(number_field(devices[d], "l", at), rules.grid, at + ".l");
            if (device.width < model->second.width_min)
                fail(bad_input, at + ".w: " + std::to_string(device.width) + " nm is below the model's wmin of " +
                                    std::to_string(model->second.width_min) + " nm, so no model covers it");
            if (device.length < model->second.length_min)
                fail(bad_input, at + ".l: " + std::to_string(device.length) + " nm is below the minimum length of " +
                                    std::to_string(model->second.length_min) + " nm, so no model covers it");
            device.drain = known(text_field(devices[d], "d", at), at + ".d");
            device.gate = known(text_field(devices[d], "g", at), at + ".g");
            device.source = known(text_field(devices[d], "s", at), at + ".s");
            if (is_supply(problem, device.gate)) fail(bad_input, at + ".g: a gate on a supply needs a tie cell");
            for (const std::string& terminal : {device.drain, device.source}) {
                if (terminal == (device.pmos ? problem.ground : problem.power))
                    fail(bad_input, at + ": " + terminal + " on a " + (device.pmos ? "pmos" : "nmos") +
                                        " diffusion is not supported");
            }
            device.primitive = static_cast<int>(problem.primitives.size());
            primitive.devices.push_back(static_cast<int>(problem.devices.size()));
            problem.devices.push_back(device);
        }
        problem.primitives.push_back(primitive);
    }

    // Read keep-apart pairs and labels
    if (document.contains("keep_apart")) {
        for (std::size_t k = 0; k < document["keep_apart"].size(); ++k) {
            std::string where = "problem.keep_apart[" + std::to_string(k) + "]";
            const json& pair = document["keep_apart"][k];
            const json& nets = field(pair, "nets", where);
            if (!nets.is_array() || nets.size() != 2) fail(bad_input, where + ".nets: needs two nets");
            KeepApart keep;
            keep.first = known(nets[0].get<std::string>(), where + ".nets");
            keep.second = known(nets[1].get<std::string>(), where + ".nets");
            keep.distance = to_nm(number_field(pair, "distance", where), rules.grid, where + ".distance");
            problem.keep_apart.push_back(keep);
        }
    }
    if (document.contains("labels"))
        for (const json& label : document["labels"]) problem.labels.push_back(known(label.get<std::string>(), "problem.labels"));

    // Every declared net must be used
    std::set<std::string> used;
    for (const Device& device : problem.devices) used.insert({device.drain, device.gate, device.source});
    for (const std::string& net : problem.nets)
        if (!used.count(net) && !is_supply(problem, net)) fail(bad_input, "problem: net " + net + " connects to no device");

    // Read the solver limits
    const json& solver = field(document, "solver", "problem");
    double rlimit = number_field(solver, "rlimit", "problem.solver");
    if (rlimit < 1) fail(bad_input, "problem.solver.rlimit: must be positive");
    problem.rlimit = static_cast<std::uint64_t>(rlimit);
    problem.seed = static_cast<unsigned>(number_field(solver, "seed", "problem.solver"));
    problem.max_sites = static_cast<int>(number_field(solver, "max_sites", "problem.solver"));
    problem.improvement_steps = static_cast<int>(number_field(solver, "improvement_steps", "problem.solver"));
    return problem;
}

static Length round_up(Length value, Length grid) { return (value + grid - 1) / grid * grid; }

Row derive_row(const Rules& rules, const Template& t, const Problem& problem) {
    Row row;
    row.track_offset = t.track_offset;
    row.track_pitch = t.track_pitch;

    // Place the device rows between the ties, implants and well
    row.nmos_bottom = std::max({t.psd_tie_y1 + rules.psd_ngate_space, t.vss_tie_y1 + rules.activ_space,
                                t.vss_tie_y1 + rules.gate_to_activ + rules.gate_endcap});
    row.pmos_top = std::min({t.psd_pmos_y1 - rules.psd_pgate_enclosure, t.vdd_tie_y0 - rules.activ_space,
                             t.vdd_tie_y0 - rules.gate_to_activ - rules.gate_endcap,
                             t.psd_pmos_y1 - rules.psd_pactiv_enclosure});
    row.nmos_top_limit = std::min({t.nwell_y0 - rules.nwell_nactiv_space, t.psd_pmos_y0 - rules.psd_ngate_space,
                                   t.psd_pmos_y0 - rules.psd_nactiv_space});
    row.pmos_bottom_limit = std::max({t.nwell_y0 + rules.nwell_pactiv_enclosure,
                                      t.psd_pmos_y0 + rules.psd_pgate_enclosure,
                                      t.psd_pmos_y0 + rules.psd_pactiv_enclosure});

    // Column pitches for a gate of the kit's minimum length
    Length half_gate = rules.nmos_length_min / 2;
    row.column_offset = half_gate + rules.contact_to_gate + rules.contact / 2;
    row.activ_end = row.column_offset + rules.contact / 2 + rules.activ_enclosure;
    if (row.activ_end - half_gate < rules.activ_extension)
        fail(bad_input, "rule table: a contacted end is shorter than Act.c");
    row.pitch_contacted = 2 * row.column_offset;
    row.pad = rules.contact + 2 * rules.poly_enclosure;
    row.pitch_uncontacted = std::max(2 * half_gate + rules.gate_space, row.pad / 2 + rules.gate_space + half_gate);
    row.pitch_break = 2 * row.activ_end + rules.activ_space;

    // Where a shared diffusion steps from one width to another, the wider side's Activ extends
    // Act.c past its gate and then steps down, and the narrower gate's poly keeps Gat.d from that
    // step, since its end cap runs beside the wider Activ
    row.pitch_step = 2 * half_gate + rules.activ_extension + rules.gate_to_activ;

    // A narrower gate between two wider ones leaves a notch in the Activ as wide as its gate and
    // twice Gat.d, at the least
    if (2 * half_gate + 2 * rules.gate_to_activ < rules.activ_space)
        fail(bad_input, "rule table: a diffusion step beside a narrower gate would leave a notch below Act.b");
    row.pad_clear_x = row.pad + rules.gate_space;

    // Metal1 widths and keep-outs
    row.trunk_width = std::max(rules.metal1_width, rules.via1 + 2 * rules.via1_enclosure);
    row.strap_width = std::max(rules.metal1_width, rules.contact + 2 * rules.metal1_enclosure);
    row.trunk_end_gate = rules.contact / 2 + rules.metal1_endcap;
    row.strap_keepout = row.strap_width / 2 + rules.metal1_space;

    // A gate contact shifts off its gate far enough to clear a strap beside the gate
    Length shift = std::max<Length>(0, row.trunk_end_gate + rules.metal1_space + row.strap_width / 2 - row.column_offset);
    row.pad_shift = round_up(shift, rules.grid);
    row.min_trunk = round_up(static_cast<Length>(std::ceil(rules.metal1_area / row.trunk_width)), rules.grid);

    // Usable tracks clear of the rails, which are wide lines
    Length rail_space = std::max(rules.metal1_space, rules.metal1_wide_space);
    row.track_low = 1000;
    row.track_high = -1;
    for (int track = 0; row.track_y(track) <= t.height; ++track) {
        Length y = row.track_y(track);
        if (y - row.trunk_width / 2 >= t.vss_rail_y1 + rail_space &&
            y + row.trunk_width / 2 <= t.vdd_rail_y0 - rail_space) {
            row.track_low = std::min(row.track_low, track);
            row.track_high = std::max(row.track_high, track);
        }
    }
    if (row.track_high < row.track_low) fail(bad_input, "template: no Metal1 track clears the rails");

    // Gate contacts clear the narrowest devices of the cell; the router checks each contact
    // against the diffusion around it
    Length nmos_top = row.nmos_top_limit, pmos_bottom = row.pmos_bottom_limit;
    for (const Device& device : problem.devices) {
        if (device.pmos) pmos_bottom = std::max(pmos_bottom, row.pmos_top - device.width);
        else nmos_top = std::min(nmos_top, row.nmos_bottom + device.width);
        Length limit = device.pmos ? row.pmos_top - row.pmos_bottom_limit : row.nmos_top_limit - row.nmos_bottom;
        if (device.width > limit)
            fail(bad_input, "device " + device.name + ": w of " + std::to_string(device.width) +
                                " nm exceeds the row's " + std::to_string(limit) + " nm");
        if (device.width < rules.contact + 2 * rules.activ_enclosure)
            fail(bad_input, "device " + device.name + ": w of " + std::to_string(device.width) +
                                " nm cannot hold a contact");
        if (device.length != rules.nmos_length_min && device.length != rules.pmos_length_min)
            fail(bad_input, "device " + device.name + ": only the minimum length is drawn");
    }
    row.contact_reach = std::max(rules.contact / 2 + rules.contact_poly_to_activ, row.pad / 2 + rules.gate_to_activ);
    row.gate_track_low = 1000;
    row.gate_track_high = -1;
    for (int track = row.track_low; track <= row.track_high; ++track) {
        Length y = row.track_y(track);
        if (y - row.contact_reach >= nmos_top && y + row.contact_reach <= pmos_bottom) {
            row.gate_track_low = std::min(row.gate_track_low, track);
            row.gate_track_high = std::max(row.gate_track_high, track);
        }
    }
    if (row.gate_track_high < row.gate_track_low)
        fail(bad_input, "problem: the devices leave no track for gate contacts");
    row.cut_track_gap = static_cast<int>((row.pad_clear_x + t.track_pitch - 1) / t.track_pitch);
    return row;
}

Column diffusion_contacts(const Rules& rules, const Row& row, bool pmos, Length width) {
    Column column;
    Length pitch = rules.contact + rules.contact_space;
    Length room = width - 2 * rules.activ_enclosure;
    int count = static_cast<int>((room - rules.contact) / pitch) + 1;
    Length used = count * rules.contact + (count - 1) * rules.contact_space;
    Length slack = (room - used) / 2 / rules.grid * rules.grid;
    Length bottom = (pmos ? row.pmos_top - width : row.nmos_bottom) + rules.activ_enclosure + slack;
    for (int index = 0; index < count; ++index) column.centres.push_back(bottom + rules.contact / 2 + index * pitch);
    column.bottom = bottom;
    column.top = column.centres.back() + rules.contact / 2;
    return column;
}

}  // namespace knitflop
