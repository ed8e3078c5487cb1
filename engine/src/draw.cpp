// Exact geometry of a solved cell

#include <algorithm>
#include <cmath>

#include "engine.hpp"

namespace knitflop {

namespace {

struct Canvas {
    json shapes = json::array();
    json texts = json::array();

    void box(const std::string& layer, Length x0, Length y0, Length x1, Length y1) {
        shapes.push_back({{"layer", layer}, {"box", {std::min(x0, x1), std::min(y0, y1), std::max(x0, x1), std::max(y0, y1)}}});
    }
    void text(const std::string& layer, const std::string& label, Length x, Length y) {
        texts.push_back({{"layer", layer}, {"text", label}, {"x", x}, {"y", y}});
    }
};

Length snap(Length value, Length grid) { return value / grid * grid; }

}  // namespace

json draw(const Problem& problem, const Rules& rules, const Row& row, const Template& t,
          const std::vector<PrimitiveSolution>& primitives, const CellSolution& cell) {
    Canvas canvas;
    Length width = cell.width;
    const std::string activ = "Activ.drawing", poly = "GatPoly.drawing", contact = "Cont.drawing";
    const std::string metal1 = "Metal1.drawing", metal1_pin = "Metal1.pin", metal1_text = "Metal1.text";

    // Draw the row template
    canvas.box("prBoundary.boundary", 0, 0, width, t.height);
    canvas.box("NWell.drawing", -t.nwell_left, t.nwell_y0, width + t.nwell_right, t.nwell_y1);
    canvas.box("pSD.drawing", -t.psd_left, t.psd_tie_y0, width + t.psd_right, t.psd_tie_y1);
    canvas.box("pSD.drawing", -t.psd_left, t.psd_pmos_y0, width + t.psd_right, t.psd_pmos_y1);
    canvas.box(activ, 0, t.vss_tie_y0, width, t.vss_tie_y1);
    canvas.box(activ, 0, t.vdd_tie_y0, width, t.vdd_tie_y1);
    for (Length x = t.tie_contact_x0; x + t.tie_contact / 2 <= width; x += t.tie_contact_pitch) {
        canvas.box(contact, x - t.tie_contact / 2, t.vss_contact_y - t.tie_contact / 2, x + t.tie_contact / 2,
                   t.vss_contact_y + t.tie_contact / 2);
        canvas.box(contact, x - t.tie_contact / 2, t.vdd_contact_y - t.tie_contact / 2, x + t.tie_contact / 2,
                   t.vdd_contact_y + t.tie_contact / 2);
    }
    for (auto [net, y0, y1] : {std::tuple<std::string, Length, Length>{problem.ground, t.vss_rail_y0, t.vss_rail_y1},
                               {problem.power, t.vdd_rail_y0, t.vdd_rail_y1}}) {
        canvas.box(metal1, 0, y0, width, y1);
        canvas.box(metal1_pin, 0, y0, width, y1);
        canvas.text(metal1_text, net, snap(width / 2, rules.grid), (y0 + y1) / 2);
    }

    // Find the track of each gate pin
    std::map<std::tuple<Length, std::string, bool>, std::pair<int, Length>> gate_track;
    for (std::size_t pin = 0; pin < cell.pins.size(); ++pin) {
        const Pin& found = cell.pins[pin];
        if (found.kind == PinKind::gate)
            gate_track[{found.x, found.net, found.gate_pmos}] = {cell.route.pad_track[pin], cell.route.pad_x[pin]};
    }

    // Find each device's place in the cell
    struct Placed {
        int primitive;
        const PlacedDevice* place;
        Length x;
    };
    std::vector<Placed> devices;
    for (std::size_t i = 0; i < primitives.size(); ++i)
        for (const PlacedDevice& device_place : primitives[i].placed) {
            Length x = cell.flipped[i] ? cell.origin[i] + primitives[i].width - device_place.x
                                       : cell.origin[i] + device_place.x;
            devices.push_back({static_cast<int>(i), &device_place, x});
        }

    // Where two devices of a row share a diffusion and their widths differ, the wider one's Activ
    // ends Act.c past its gate and the narrower one's Activ, which holds the contacts, runs on
    std::vector<Length> activ_left(devices.size()), activ_right(devices.size());
    for (std::size_t a = 0; a < devices.size(); ++a) {
        activ_left[a] = devices[a].x - row.activ_end;
        activ_right[a] = devices[a].x + row.activ_end;
    }
    for (int pmos = 0; pmos < 2; ++pmos) {
        std::vector<std::size_t> order;
        for (std::size_t a = 0; a < devices.size(); ++a)
            if (problem.devices[devices[a].place->device].pmos == static_cast<bool>(pmos)) order.push_back(a);
        std::sort(order.begin(), order.end(), [&](std::size_t one, std::size_t two) { return devices[one].x < devices[two].x; });
        for (std::size_t k = 0; k + 1 < order.size(); ++k) {
            std::size_t a = order[k], b = order[k + 1];
            if (devices[b].x - devices[a].x >= row.pitch_break) continue;
            const Device& left = problem.devices[devices[a].place->device];
            const Device& right = problem.devices[devices[b].place->device];
            if (left.width > right.width) activ_right[a] = devices[a].x + left.length / 2 + rules.activ_extension;
            if (right.width > left.width) activ_left[b] = devices[b].x - right.length / 2 - rules.activ_extension;
        }
    }

    // Draw each device's diffusion, gate and gate contact
    json placed = json::array();
    for (std::size_t a = 0; a < devices.size(); ++a) {
        std::size_t i = devices[a].primitive;
        const PlacedDevice& device_place = *devices[a].place;
        const Device& device = problem.devices[device_place.device];
        Length x = devices[a].x;
        bool source_left = device_place.flipped != cell.flipped[i];
        Length y0 = device.pmos ? row.pmos_top - device.width : row.nmos_bottom;
        Length y1 = y0 + device.width;
        canvas.box(activ, activ_left[a], y0, activ_right[a], y1);
        auto found = gate_track.find({x, device.gate, device.pmos});
        if (found == gate_track.end()) fail(undecided, "draw: gate of " + device.name + " has no contact");
        Length y = row.track_y(found->second.first);
        Length pad_x = found->second.second;
        Length half = device.length / 2;
        if (device.pmos)
            canvas.box(poly, x - half, std::min(y0 - rules.gate_endcap, y - row.pad / 2), x + half, y1 + rules.gate_endcap);
        else
            canvas.box(poly, x - half, y0 - rules.gate_endcap, x + half, std::max(y1 + rules.gate_endcap, y + row.pad / 2));
        canvas.box(poly, pad_x - row.pad / 2, y - row.pad / 2, pad_x + row.pad / 2, y + row.pad / 2);
        canvas.box(contact, pad_x - rules.contact / 2, y - rules.contact / 2, pad_x + rules.contact / 2,
                   y + rules.contact / 2);
        placed.push_back({{"name", device.name}, {"x", x}, {"source_left", source_left},
                          {"primitive", problem.primitives[i].name}});
    }

    // Draw contacts and straps of each diffusion column
    // The cell level keeps one pin per column, its narrowest device's.
    for (const Pin& found : cell.pins) {
        if (found.kind == PinKind::gate) continue;
        Column column = diffusion_contacts(rules, row, found.pmos, found.width);
        for (Length centre : column.centres)
            canvas.box(contact, found.x - rules.contact / 2, centre - rules.contact / 2, found.x + rules.contact / 2,
                       centre + rules.contact / 2);
        canvas.box(metal1, found.x - row.strap_width / 2, found.strap_bottom, found.x + row.strap_width / 2,
                   found.strap_top);
    }

    // Draw the routed wires, jumpers, port pins and labels
    for (const Box& box : cell.route.metal1) canvas.box(metal1, box[0], box[1], box[2], box[3]);
    for (const Box& box : cell.route.via1) canvas.box("Via1.drawing", box[0], box[1], box[2], box[3]);
    for (const Box& box : cell.route.metal2) canvas.box("Metal2.drawing", box[0], box[1], box[2], box[3]);
    for (auto& [port, box] : cell.route.port_boxes) {
        canvas.box(metal1_pin, box[0], box[1], box[2], box[3]);
        auto point = cell.route.label_points.at(port);
        canvas.text(metal1_text, port, point.first, point.second);
    }
    for (const std::string& net : problem.labels) {
        auto found = cell.route.label_points.find(net);
        if (found == cell.route.label_points.end()) fail(undecided, "draw: label " + net + " has no Metal1 to sit on");
        canvas.text(metal1_text, net, found->second.first, found->second.second);
    }

    json solution = {{"format", "knitflop-solution-1"},
                     {"cell", problem.cell},
                     {"units", "nm"},
                     {"width", width},
                     {"height", t.height},
                     {"shapes", canvas.shapes},
                     {"texts", canvas.texts},
                     {"devices", placed}};
    return solution;
}

}  // namespace knitflop
