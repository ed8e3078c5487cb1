// Primitive level: device order, orientation, sharing, columns and inner routing

#include <algorithm>
#include <cmath>
#include <cstdlib>
#include <iostream>

#include "channel.hpp"

namespace knitflop {

// Nets that join just two diffusions and nothing else may share without a contact
static std::set<std::string> bare_nets(const Problem& problem) {
    std::map<std::string, int> terminals;
    std::set<std::string> gates;
    for (const Device& device : problem.devices) {
        ++terminals[device.drain];
        ++terminals[device.source];
        gates.insert(device.gate);
    }
    std::set<std::string> found;
    for (auto& [net, number] : terminals)
        if (number == 2 && !gates.count(net) && !is_supply(problem, net) &&
            std::find(problem.ports.begin(), problem.ports.end(), net) == problem.ports.end())
            found.insert(net);
    return found;
}

Length keep_apart_reach(const Row& row, const Rules& rules, const KeepApart& keep, bool first_pmos,
                        Length first_width, bool second_pmos, Length second_width) {
    Length half = row.column_offset - rules.nmos_length_min / 2;
    if (first_pmos == second_pmos) return keep.distance + 2 * half;
    Length nmos_width = first_pmos ? second_width : first_width;
    Length pmos_width = first_pmos ? first_width : second_width;
    Length gap = (row.pmos_top - pmos_width) - (row.nmos_bottom + nmos_width);
    if (gap >= keep.distance) return 0;
    double across = std::sqrt(static_cast<double>(keep.distance * keep.distance - gap * gap));
    Length reach = static_cast<Length>(std::ceil(across)) + 2 * half;
    return (reach + rules.grid - 1) / rules.grid * rules.grid;
}

// Tracks that a contact strap covers over its own contacts
std::set<int> strap_tracks(const Row& row, Length bottom, Length top) {
    std::set<int> tracks;
    Length reach = row.trunk_width / 2 + (row.strap_keepout - row.strap_width / 2);
    for (int track = row.track_low; track <= row.track_high; ++track) {
        Length y = row.track_y(track);
        if (y + reach > bottom && y - reach < top) tracks.insert(track);
    }
    return tracks;
}

// Diffusion pin of one terminal, with the strap it needs
Pin diffusion_pin(const Problem& problem, const Rules& rules, const Row& row, const Template& row_template,
                  const Device& device, const std::string& net, Length x) {
    Pin pin;
    pin.net = net;
    pin.x = x;
    Column column = diffusion_contacts(rules, row, device.pmos, device.width);
    pin.strap_bottom = column.bottom - rules.metal1_endcap;
    pin.strap_top = column.top + rules.metal1_endcap;
    if (is_supply(problem, net)) {
        pin.kind = PinKind::supply;
        if (device.pmos) pin.strap_top = (row_template.vdd_rail_y0 + row_template.vdd_rail_y1) / 2;
        else pin.strap_bottom = (row_template.vss_rail_y0 + row_template.vss_rail_y1) / 2;
    } else {
        pin.kind = device.pmos ? PinKind::pmos_diffusion : PinKind::nmos_diffusion;
    }
    pin.blocked = strap_tracks(row, pin.strap_bottom, pin.strap_top);
    pin.pmos = device.pmos;
    pin.width = device.width;
    pin.primitive = device.primitive;
    return pin;
}

PrimitiveSolution solve_primitive(const Problem& problem, const Rules& rules, const Row& row,
                                  const Template& row_template, Budget& budget, int index, bool crossed_slots) {
    const Primitive& primitive = problem.primitives[index];
    z3::context context;
    Model model(context, budget, "primitive", primitive.name);
    auto grid = [&](Length value) { return context.int_val(static_cast<int64_t>(value)); };

    // Number the nets
    std::map<std::string, int> net_id;
    for (const std::string& net : problem.nets) net_id[net] = static_cast<int>(net_id.size());
    std::set<std::string> bare = bare_nets(problem);
    const std::vector<int>& devices = primitive.devices;
    std::size_t size = devices.size();
    auto is_bare = [&](const z3::expr& net) {
        z3::expr hit = context.bool_val(false);
        for (const std::string& name : bare) hit = hit || net == net_id[name];
        return hit;
    };

    // Declare gate positions on the grid and orientations
    std::vector<z3::expr> position, flipped, left_net, right_net;
    z3::expr width = model.integer("width");
    for (std::size_t d = 0; d < size; ++d) {
        const Device& device = problem.devices[devices[d]];
        z3::expr steps = model.integer("x:" + device.name);
        position.push_back(steps * grid(rules.grid));
        flipped.push_back(model.boolean("flip:" + device.name));
        left_net.push_back(z3::ite(flipped[d], context.int_val(net_id[device.source]), context.int_val(net_id[device.drain])));
        right_net.push_back(z3::ite(flipped[d], context.int_val(net_id[device.drain]), context.int_val(net_id[device.source])));
        model.add(position[d] >= 0 && position[d] <= width, "placement: columns");
    }

    // Mirror images are equal: keep the first device in the left half
    model.add(2 * position[0] <= width, "placement: symmetry");

    // No primitive is wider than the cell may be
    if (problem.max_sites > 0)
        model.add(width <= grid(problem.max_sites * row_template.site_width), "placement: cell edges");

    // Order devices of one row, sharing diffusion where nets agree. Devices of different widths
    // share across a step in the Activ, which needs the step pitch
    std::vector<z3::expr> shares;
    std::vector<std::vector<z3::expr>> drain_shared(size), source_shared(size);
    std::vector<std::tuple<int, int, z3::expr>> aligned;
    for (std::size_t a = 0; a < size; ++a) {
        for (std::size_t b = a + 1; b < size; ++b) {
            const Device& first = problem.devices[devices[a]];
            const Device& second = problem.devices[devices[b]];
            if (first.pmos != second.pmos) {
                // Gates of the two rows either share a slot or stand a pitch apart
                z3::expr align = model.boolean("align:" + first.name + ":" + second.name);
                model.add(z3::implies(align, position[a] == position[b]), "placement: slots");
                model.add(z3::implies(!align, position[a] - position[b] >= grid(row.pitch_uncontacted) ||
                                                  position[b] - position[a] >= grid(row.pitch_uncontacted)),
                          "placement: slots");
                if (!crossed_slots && first.gate != second.gate) model.add(!align, "placement: slots");
                aligned.push_back({static_cast<int>(a), static_cast<int>(b), align});
                continue;
            }
            z3::expr before = model.boolean("before:" + first.name + ":" + second.name);
            for (int order = 0; order < 2; ++order) {
                std::size_t left = order == 0 ? a : b, right = order == 0 ? b : a;
                const Device& left_device = problem.devices[devices[left]];
                const Device& right_device = problem.devices[devices[right]];
                z3::expr share = model.boolean("share:" + left_device.name + ":" + right_device.name);
                z3::expr in_order = order == 0 ? before : !before;
                Length bare_pitch = row.pitch_uncontacted, contacted_pitch = row.pitch_contacted;
                if (left_device.width != right_device.width) {
                    bare_pitch = std::max(bare_pitch, row.pitch_step);
                    contacted_pitch = std::max(contacted_pitch, row.pitch_step);
                }
                // A shared column without a contact may also stand at the contacted pitch, so that
                // its gates can line up with those of the other row
                z3::expr distance = position[right] - position[left];
                z3::expr pitch = z3::ite(is_bare(right_net[left]), grid(bare_pitch), grid(contacted_pitch));
                model.add(z3::implies(share, in_order && right_net[left] == left_net[right] && distance >= pitch &&
                                                 distance <= grid(std::max(bare_pitch, contacted_pitch))),
                          "placement: diffusion sharing");
                // Neighbours in a row either share or stand a break apart; devices with others of
                // their row between them keep only the distances of the neighbours between
                z3::expr between = context.bool_val(false);
                for (std::size_t c = 0; c < size; ++c)
                    if (c != left && c != right && problem.devices[devices[c]].pmos == left_device.pmos)
                        between = between || (position[left] < position[c] && position[c] < position[right]);
                model.add(z3::implies(share, !between), "placement: diffusion sharing");
                model.add(z3::implies(in_order, position[right] - position[left] >= grid(row.pitch_uncontacted)),
                          "placement: row spacing");
                model.add(z3::implies(in_order && !share && !between,
                                      position[right] - position[left] >= grid(row.pitch_break)),
                          "placement: row spacing");
                shares.push_back(share);

                // Note which terminal each side gives to the shared column
                drain_shared[left].push_back(share && flipped[left]);
                source_shared[left].push_back(share && !flipped[left]);
                drain_shared[right].push_back(share && !flipped[right]);
                source_shared[right].push_back(share && flipped[right]);
            }
        }
    }
    z3::expr shared = sum_true(context, shares);

    // Build the pins: both diffusions of each device, and its gate
    std::vector<ChannelPin> pins;
    std::vector<int> pin_device;
    std::vector<std::string> pin_terminal;
    Length offset = row.column_offset;
    auto any = [&](const std::vector<z3::expr>& terms) {
        z3::expr hit = context.bool_val(false);
        for (const z3::expr& term : terms) hit = hit || term;
        return hit;
    };
    for (std::size_t d = 0; d < size; ++d) {
        const Device& device = problem.devices[devices[d]];
        for (int terminal = 0; terminal < 2; ++terminal) {
            bool drain = terminal == 0;
            const std::string& net = drain ? device.drain : device.source;
            z3::expr x = drain ? z3::ite(flipped[d], position[d] + grid(offset), position[d] - grid(offset))
                               : z3::ite(flipped[d], position[d] - grid(offset), position[d] + grid(offset));
            Pin shape = diffusion_pin(problem, rules, row, row_template, device, net, 0);
            z3::expr active = bare.count(net) ? !any(drain ? drain_shared[d] : source_shared[d]) : context.bool_val(true);
            pins.push_back({net, shape.kind, x, x, shape.blocked, active});
            pin_device.push_back(static_cast<int>(d));
            pin_terminal.push_back(drain ? "drain" : "source");
        }
    }
    std::size_t first_gate = pins.size();
    std::vector<GateItem> gates;
    for (std::size_t d = 0; d < size; ++d) {
        const Device& device = problem.devices[devices[d]];
        z3::expr shift = model.integer("shift:" + device.name);
        z3::expr pad_x = position[d] + shift * grid(row.pad_shift);
        gates.push_back({static_cast<int>(pins.size()), position[d], pad_x, shift, device.pmos, device.gate, 0});
        ChannelPin gate_pin{device.gate, PinKind::gate, position[d], pad_x, {}, context.bool_val(true)};

        // The contact keeps its distance from the gate's own diffusion
        gate_pin.lowest = row.gate_track_high + 1;
        gate_pin.highest = row.gate_track_low - 1;
        for (int track = row.gate_track_low; track <= row.gate_track_high; ++track) {
            Length y = row.track_y(track);
            bool clear = device.pmos ? y + row.contact_reach <= row.pmos_top - device.width
                                     : y - row.contact_reach >= row.nmos_bottom + device.width;
            if (clear) {
                gate_pin.lowest = std::min(gate_pin.lowest, track);
                gate_pin.highest = std::max(gate_pin.highest, track);
            }
        }
        if (gate_pin.lowest > gate_pin.highest) fail(bad_input, "device " + device.name + ": no track for its gate contact");
        pins.push_back(gate_pin);
        pin_device.push_back(static_cast<int>(d));
        pin_terminal.push_back("gate");
    }

    // Route every net of the primitive in Metal1 alone
    std::set<std::string> names;
    for (const ChannelPin& pin : pins)
        if (pin.kind != PinKind::supply) names.insert(pin.net);
    std::vector<ChannelNet> nets;
    for (const std::string& name : names) {
        z3::expr needed = context.bool_val(true);
        if (bare.count(name)) {
            needed = context.bool_val(false);
            for (const ChannelPin& pin : pins)
                if (pin.net == name) needed = needed || pin.active;
        }
        bool outer = std::find(problem.ports.begin(), problem.ports.end(), name) != problem.ports.end();
        for (const Device& device : problem.devices)
            if (device.primitive != index && (device.drain == name || device.source == name || device.gate == name))
                outer = true;
        nets.push_back({name, false, false, -1, needed, outer});
    }
    Channel channel(model, rules, row, row_template);
    z3::expr left_edge = grid(-row.activ_end - rules.activ_space / 2);
    z3::expr right_edge = width + grid(row.activ_end + rules.activ_space / 2);
    channel.build(pins, nets, left_edge, right_edge);
    channel.gate_rules(gates);

    // Each gate contact keeps its distance from every diffusion of the primitive, as the cell's
    // router checks it: the contact Cnt.e and its poly pad Gat.d, measured from the contact's
    // track to each device's Activ, so a contact close beside a wider neighbour takes a track
    // clear of that neighbour
    auto needed_apart = [&](Length vertical, Length rule, Length half) -> Length {
        if (vertical >= rule) return 0;
        double across = std::sqrt(static_cast<double>(rule * rule - vertical * vertical));
        Length reach = static_cast<Length>(std::ceil(across - 1e-9));
        reach = (reach + rules.grid - 1) / rules.grid * rules.grid;
        return row.activ_end + half + reach;
    };
    for (const GateItem& gate : gates) {
        for (std::size_t d = 0; d < size; ++d) {
            const Device& device = problem.devices[devices[d]];
            Length y0 = device.pmos ? row.pmos_top - device.width : row.nmos_bottom;
            Length y1 = y0 + device.width;
            for (int track = row.gate_track_low; track <= row.gate_track_high; ++track) {
                Length y = row.track_y(track);
                auto vertical = [&](Length half) { return std::max<Length>({0, y0 - (y + half), (y - half) - y1}); };
                Length apart = std::max(needed_apart(vertical(rules.contact / 2), rules.contact_poly_to_activ, rules.contact / 2),
                                        needed_apart(vertical(row.pad / 2), rules.gate_to_activ, row.pad / 2));
                if (apart == 0) continue;
                model.add(z3::implies(channel.track_of(gate.pin) == track,
                                      gate.pad_x - position[d] >= grid(apart) || position[d] - gate.pad_x >= grid(apart)),
                          "contacts");
            }
        }
    }

    // Keep sensitive pairs apart within the primitive
    for (const KeepApart& keep : problem.keep_apart) {
        for (std::size_t one = 0; one < first_gate; ++one) {
            for (std::size_t two = 0; two < first_gate; ++two) {
                if (pins[one].net != keep.first || pins[two].net != keep.second) continue;
                const Device& first = problem.devices[devices[pin_device[one]]];
                const Device& second = problem.devices[devices[pin_device[two]]];
                Length reach = keep_apart_reach(row, rules, keep, first.pmos, first.width, second.pmos, second.width);
                if (reach <= 0) continue;
                model.add(pins[one].x - pins[two].x >= grid(reach) || pins[two].x - pins[one].x >= grid(reach),
                          "keep-apart");
            }
        }
    }

    // Prove the least width and the fewest breaks of the placement alone. The Metal1 routing of
    // the primitive alone only guides its shape toward one that the cell can reach, so it is kept
    // only where it holds at that width and break count; the cell's router does the real routing.
    model.disable("routing");
    if (model.check({}, "first placement") == z3::unsat) model.unsat("the primitive's placement");

    // Prove the least width
    std::int64_t low = 0, high = model.value(width);
    while (low < high) {
        std::int64_t middle = (low + high) / 2 / rules.grid * rules.grid;
        if (model.check({width <= grid(middle)}, "width at most " + std::to_string(middle)) == z3::sat) {
            high = model.value(width);
        } else {
            low = middle + rules.grid;
        }
    }
    model.add(width <= grid(high), "placement: least width");

    // Raise a count from the model's value to the most that holds, by bisection
    auto raise = [&](const z3::expr& count, std::int64_t least, std::int64_t most, const std::string& label) {
        while (least < most) {
            std::int64_t middle = (least + most + 1) / 2;
            if (model.check({count >= context.int_val(static_cast<int64_t>(middle))},
                            label + " at least " + std::to_string(middle)) == z3::sat) {
                least = model.value(count);
            } else {
                most = middle - 1;
            }
        }
        return least;
    };

    // Prove the fewest diffusion breaks at that width
    if (model.check({}, "least width") != z3::sat) model.unsat("the least width");
    std::int64_t most = 0;
    for (int pmos = 0; pmos < 2; ++pmos) {
        std::int64_t members = 0;
        for (int device : devices) members += problem.devices[device].pmos == static_cast<bool>(pmos);
        most += std::max<std::int64_t>(0, members - 1);
    }
    std::int64_t least = raise(shared, model.value(shared), most, "shares");
    model.add(shared >= context.int_val(static_cast<int64_t>(least)), "placement: fewest breaks");

    // Prefer gates of one net in both rows on one straight poly, since a crossed pair of slots
    // leaves two nets to cross each other in Metal1 over the primitive
    std::vector<z3::expr> straight;
    for (auto& [a, b, align] : aligned)
        if (problem.devices[devices[a]].gate == problem.devices[devices[b]].gate) straight.push_back(align);
    z3::expr lines = sum_true(context, straight);
    if (model.check({}, "fewest breaks") != z3::sat) model.unsat("the fewest breaks");
    std::int64_t least_lines = raise(lines, model.value(lines), static_cast<std::int64_t>(straight.size()), "straight gates");
    model.add(lines >= context.int_val(static_cast<int64_t>(least_lines)), "placement: straight gates");

    // Prefer edges where both rows end on the two supplies, or on one net that another primitive
    // holds as a diffusion in both rows, so a neighbour can share the edge
    std::set<std::string> shared_elsewhere;
    {
        std::map<std::pair<int, std::string>, std::set<bool>> rows_of;
        for (const Device& device : problem.devices)
            for (const std::string& net : {device.drain, device.source})
                rows_of[{device.primitive, net}].insert(device.pmos);
        for (auto& [key, rows] : rows_of)
            if (key.first != index && rows.size() == 2) shared_elsewhere.insert(key.second);
    }
    auto elsewhere = [&](const z3::expr& net) {
        z3::expr hit = context.bool_val(false);
        for (const std::string& name : shared_elsewhere) hit = hit || net == net_id[name];
        return hit;
    };
    std::vector<z3::expr> matched;
    for (int right = 0; right < 2; ++right) {
        z3::expr found = context.bool_val(false);
        for (std::size_t a = 0; a < size; ++a) {
            for (std::size_t b = 0; b < size; ++b) {
                const Device& nmos = problem.devices[devices[a]];
                const Device& pmos = problem.devices[devices[b]];
                if (nmos.pmos || !pmos.pmos) continue;
                z3::expr outer = position[a] == position[b];
                for (std::size_t c = 0; c < size; ++c) {
                    if (c == a || c == b) continue;
                    std::size_t mate = problem.devices[devices[c]].pmos ? b : a;
                    outer = outer && (right ? position[c] < position[mate] : position[c] > position[mate]);
                }
                z3::expr nmos_net = right ? right_net[a] : left_net[a];
                z3::expr pmos_net = right ? right_net[b] : left_net[b];
                z3::expr fits = (nmos_net == pmos_net && elsewhere(nmos_net)) ||
                                (nmos_net == net_id[problem.ground] && pmos_net == net_id[problem.power]);
                found = found || (outer && fits);
            }
        }
        matched.push_back(found);
    }
    z3::expr edges = sum_true(context, matched);
    std::int64_t best = 0;
    for (std::int64_t goal = 2; goal > 0 && best == 0; --goal)
        if (model.check({edges >= context.int_val(static_cast<int64_t>(goal))},
                        "matched edges at least " + std::to_string(goal)) == z3::sat)
            best = goal;
    model.add(edges >= context.int_val(static_cast<int64_t>(best)), "placement: matched edges");

    // Take the routing guide where it holds at that width, break count and edges
    model.enable("routing");
    bool routed_alone = model.check({}, "routing guide at the least width and breaks") == z3::sat;
    if (!routed_alone) {
        model.disable("routing");
        if (model.check({}, "final placement") != z3::sat) model.unsat("the final placement");
    }

    // Read the solution, shifted so the first gate sits at 0
    PrimitiveSolution solution;
    solution.primitive = index;
    std::int64_t lowest = high;
    for (std::size_t d = 0; d < size; ++d) lowest = std::min(lowest, model.value(position[d]));
    std::int64_t highest = 0;
    for (std::size_t d = 0; d < size; ++d) {
        std::int64_t x = model.value(position[d]) - lowest;
        highest = std::max(highest, x);
        solution.placed.push_back({devices[d], x, model.truth(flipped[d])});
    }
    solution.width = highest;
    for (auto& [a, b, align] : aligned)
        if (problem.devices[devices[a]].gate != problem.devices[devices[b]].gate && model.truth(align))
            solution.crossed = true;
    ChannelResult routes;
    if (routed_alone) routes = channel.extract();

    // Collect the slots and the pins in the primitive's frame
    std::map<Length, Slot> slots;
    for (const PlacedDevice& placed : solution.placed) {
        Slot& slot = slots[placed.x];
        slot.x = placed.x;
        (problem.devices[placed.device].pmos ? slot.pmos : slot.nmos) = placed.device;
    }
    for (auto& [x, slot] : slots) solution.slots.push_back(slot);
    std::map<std::tuple<int, Length, std::string>, std::size_t> seen;
    for (std::size_t pin = 0; pin < pins.size(); ++pin) {
        if (!model.truth(pins[pin].active)) continue;
        const Device& device = problem.devices[devices[pin_device[pin]]];
        Length x = model.value(pins[pin].x) - lowest;
        Pin found;
        if (pin_terminal[pin] == "gate") {
            found.net = device.gate;
            found.kind = PinKind::gate;
            found.x = x;
            found.gate_pmos = device.pmos;
            found.pmos = device.pmos;
            found.width = device.width;
            found.primitive = index;
        } else {
            found = diffusion_pin(problem, rules, row, row_template, device, pins[pin].net, x);
        }
        // A shared diffusion column is contacted to fit the narrower of its two devices
        int row_key = found.kind == PinKind::gate ? (found.gate_pmos ? 3 : 2) : device.pmos;
        auto key = std::make_tuple(row_key, x, found.net);
        auto earlier = seen.find(key);
        if (earlier != seen.end()) {
            if (found.kind != PinKind::gate && found.width < solution.pins[earlier->second].width)
                solution.pins[earlier->second] = found;
            continue;
        }
        seen[key] = solution.pins.size();
        solution.pins.push_back(found);
    }

    // Keep the tracks of nets that never leave the primitive
    for (auto& [net, trunks] : routes.trunks) {
        bool inner = std::find(problem.ports.begin(), problem.ports.end(), net) == problem.ports.end();
        for (const Device& device : problem.devices)
            if (device.primitive != index && (device.drain == net || device.source == net || device.gate == net))
                inner = false;
        if (inner) solution.inner_tracks[net] = trunks.front().track;
    }

    // Describe both edges of each row for the cell level
    solution.breaks = 0;
    for (int pmos = 0; pmos < 2; ++pmos) {
        int members = 0;
        Length first = solution.width + 1, last = -1;
        int first_device = -1, last_device = -1;
        bool first_flip = false, last_flip = false;
        for (const PlacedDevice& placed : solution.placed) {
            if (problem.devices[placed.device].pmos != static_cast<bool>(pmos)) continue;
            ++members;
            if (placed.x < first) { first = placed.x; first_device = placed.device; first_flip = placed.flipped; }
            if (placed.x > last) { last = placed.x; last_device = placed.device; last_flip = placed.flipped; }
        }
        solution.has_row[pmos] = members > 0;
        solution.edge_left[pmos] = members > 0 && first == 0;
        solution.edge_right[pmos] = members > 0 && last == solution.width;
        solution.extent_left[pmos] = members > 0 ? row.activ_end - first : 0;
        solution.extent_right[pmos] = members > 0 ? last + row.activ_end - solution.width : 0;
        if (members > 0) {
            const Device& left = problem.devices[first_device];
            const Device& right = problem.devices[last_device];
            solution.net_left[pmos] = first_flip ? left.source : left.drain;
            solution.net_right[pmos] = last_flip ? right.drain : right.source;
            solution.width_left[pmos] = left.width;
            solution.width_right[pmos] = right.width;
            solution.breaks += members - 1;
        }
    }
    solution.breaks -= static_cast<int>(least);
    if (std::getenv("KNITFLOP_DEBUG")) {
        std::cerr << "primitive " << primitive.name << " width " << solution.width << " breaks " << solution.breaks
                  << " routed alone " << routed_alone << "\n";
        for (const PlacedDevice& placed : solution.placed)
            std::cerr << "  " << problem.devices[placed.device].name << " x " << placed.x << " flipped " << placed.flipped << "\n";
        for (const Pin& pin : solution.pins)
            std::cerr << "  pin " << pin.net << " kind " << static_cast<int>(pin.kind) << " x " << pin.x << "\n";
        for (auto& [net, trunks] : routes.trunks)
            for (const Trunk& trunk : trunks)
                std::cerr << "  trunk " << net << " track " << trunk.track << " " << trunk.left << ".." << trunk.right << "\n";
    }
    solution.stats = model.statistics();
    solution.stats["width_nm"] = solution.width;
    solution.stats["width_proved"] = true;
    solution.stats["breaks"] = solution.breaks;
    solution.stats["breaks_proved"] = true;
    solution.stats["routed_alone"] = routed_alone;
    solution.stats["crossed_slots"] = crossed_slots;
    return solution;
}

}  // namespace knitflop
