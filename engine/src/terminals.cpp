// Terminals of the routing: gate contacts, net terminals and port pins

#include <algorithm>
#include <cstdlib>

#include "router.hpp"

namespace knitflop::router {

// Gate contacts: pins of one gate line share a contact; each choice is a place and a track
void Router::gather_gates() {
    std::vector<int> gate_tracks;
    for (int t = tracks_low; t <= tracks_high; ++t) gate_tracks.push_back(t - tracks_low);
    gate_of.assign(pins.size(), -1);
    for (std::size_t p = 0; p < pins.size(); ++p) {
        if (pins[p].kind != PinKind::gate) continue;
        int found = -1;
        for (std::size_t g = 0; g < gates.size(); ++g)
            if (gates[g].x == pins[p].x && names[gates[g].net] == pins[p].net) found = static_cast<int>(g);
        if (found < 0) {
            Gate gate{{}, net_index[pins[p].net], pins[p].x, {}, {}};
            for (int step = -1; step <= 1; ++step) {
                Length pad_x = pins[p].x + step * shift;
                auto column = column_of.find(pad_x);
                if (column == column_of.end()) continue;
                for (int t : gate_tracks) {
                    // The contact and its poly keep their distance from every diffusion
                    Length y = row.track_y(tracks_low + t);
                    Box poly_box{pad_x - row.pad / 2, y - row.pad / 2, pad_x + row.pad / 2, y + row.pad / 2};
                    Box contact_box{pad_x - rules.contact / 2, y - rules.contact / 2, pad_x + rules.contact / 2, y + rules.contact / 2};
                    bool clear = true;
                    for (const Box& activ : diffusion)
                        clear = clear && distance(poly_box, activ) >= static_cast<double>(rules.gate_to_activ) &&
                                distance(contact_box, activ) >= static_cast<double>(rules.contact_poly_to_activ);
                    if (clear) gate.choices.push_back({step, t, node[column->second][t], caps[column->second][t]});
                }
            }
            if (gate.choices.empty()) fail(unsatisfiable, "routing " + name + ": gate of " + pins[p].net + " has no contact place");
            gates.push_back(gate);
            found = static_cast<int>(gates.size()) - 1;
        }
        gates[found].pins.push_back(static_cast<int>(p));
        gates[found].pmos.push_back(pins[p].gate_pmos);
        gate_of[p] = found;
    }
}

// Contact choices that break the poly rules together
void Router::find_poly_clashes() {
    Length line_reach = row.pad / 2 + rules.gate_space + rules.nmos_length_min / 2;
    Length pad_reach = row.pad + rules.gate_space;
    int gap = row.cut_track_gap;
    for (std::size_t a = 0; a < gates.size(); ++a) {
        for (std::size_t b = 0; b < gates.size(); ++b) {
            if (a == b || std::abs(gates[a].x - gates[b].x) > line_reach + 2 * shift) continue;
            for (std::size_t i = 0; i < gates[a].choices.size(); ++i) {
                const Choice& mine = gates[a].choices[i];
                Length pad_x = gates[a].x + mine.step * shift;
                for (std::size_t j = 0; j < gates[b].choices.size(); ++j) {
                    const Choice& other = gates[b].choices[j];
                    bool clash = false;

                    // My contact beside the other gate's poly, which reaches up or down to its contact
                    if (std::abs(pad_x - gates[b].x) < line_reach)
                        for (bool pmos : gates[b].pmos)
                            if (pmos ? other.track < mine.track + gap : other.track > mine.track - gap) clash = true;

                    // Two contacts side by side
                    Length other_x = gates[b].x + other.step * shift;
                    if (std::abs(pad_x - other_x) < pad_reach && std::abs(mine.track - other.track) < gap) clash = true;
                    if (clash) {
                        poly_clash[{static_cast<int>(a), static_cast<int>(i)}].push_back({static_cast<int>(b), static_cast<int>(j)});
                        poly_clash[{static_cast<int>(b), static_cast<int>(j)}].push_back({static_cast<int>(a), static_cast<int>(i)});
                    }
                }
            }
        }
    }
}

// Terminals of each net: diffusion nodes, gates, and for ports a pin run
void Router::plan_nets() {
    plans.assign(names.size(), {});
    for (std::size_t p = 0; p < pins.size(); ++p) {
        int net = net_index[pins[p].net];
        if (pins[p].kind == PinKind::nmos_diffusion || pins[p].kind == PinKind::pmos_diffusion) {
            int n = node[elements[base_of[p]].column][elements[base_of[p]].track];
            if (std::find(plans[net].diffusion.begin(), plans[net].diffusion.end(), n) == plans[net].diffusion.end())
                plans[net].diffusion.push_back(n);
        }
        if (pins[p].kind == PinKind::gate &&
            std::find(plans[net].gate_list.begin(), plans[net].gate_list.end(), gate_of[p]) == plans[net].gate_list.end())
            plans[net].gate_list.push_back(gate_of[p]);
    }
}

// Pin access. A block router reaches a pin through a Via1 on a vertical Metal2 track. The
// platform's tracks share the 0.42 um pitch of the kit's Metal1 tracks, and with the cell origin
// on the site grid, in either flip, they fall on the lattice of the greatest common divisor of
// site width and pitch. A via range that holds an aligned stretch of two pitches less one
// lattice step gives two access points at every phase. OpenROAD accepts a point whose via and a
// Metal2 stub of three wire widths (its own step) towards one cell edge keep their spacing, so
// the cell's Metal2 keeps its space from that area, towards the nearer edge.
void Router::plan_pin_access() {
    std::set<std::string> port_names(problem.ports.begin(), problem.ports.end());
    pitch = row_template.track_pitch;
    lattice = row_template.site_width;
    Length remainder = pitch;
    while (remainder != 0) {
        Length next = lattice % remainder;
        lattice = remainder;
        remainder = next;
    }
    const Length access_span = 2 * pitch - lattice;
    const Length via_reach = rules.via1 / 2 + rules.via1_endcap;  // via centre to the end of its Metal1
    const Length landing = rules.via1 / 2 + rules.metal2_endcap;  // via centre to the end of its Metal2
    const Length stub = 3 * rules.metal2_width + rules.metal2_width / 2;
    // Sort the Metal2 shapes by their left edge, so that each pin finds those near it quickly
    std::vector<int> metal2_by_x;
    Length metal2_longest = 0;
    for (std::size_t e = 0; e < elements.size(); ++e)
        if (elements[e].layer == metal2) {
            metal2_by_x.push_back(static_cast<int>(e));
            metal2_longest = std::max(metal2_longest, elements[e].box[2] - elements[e].box[0]);
        }
    std::stable_sort(metal2_by_x.begin(), metal2_by_x.end(), [&](int one, int two) { return elements[one].box[0] < elements[two].box[0]; });
    for (int net = 1; net <= signals; ++net) {
        if (!port_names.count(names[net])) continue;
        plans[net].port = true;
        for (int t = 0; t < track_count; ++t) {
            Length y = row.track_y(tracks_low + t);
            bool south = 2 * y < row_template.height;
            for (int first = 0; first < column_count; ++first) {
                if (!overlaps_x(elements[node[first][t]].box, reach[net].first, reach[net].second)) continue;

                // Take the shortest run whose via range holds the aligned stretch
                Length low = (xs[first] - half + via_reach + lattice - 1) / lattice * lattice;
                int last = first;
                while (last < column_count && xs[last] + half - via_reach < low + access_span) ++last;
                if (last >= column_count) continue;
                std::vector<int> run;
                bool open = true;
                for (int c = first; c <= last && open; ++c) {
                    run.push_back(node[c][t]);
                    if (c < last) run.push_back(horizontal[c][t]);
                }
                for (int e : run) open = open && usable(e, net);
                if (!open) continue;
                Box keep_out = {low - landing, south ? y - stub : y - rules.metal2_width / 2, low + access_span + landing,
                                south ? y + rules.metal2_width / 2 : y + stub};
                std::vector<int> keep;
                auto first_near = std::lower_bound(metal2_by_x.begin(), metal2_by_x.end(), keep_out[0] - rules.metal2_space - metal2_longest,
                                                   [&](int e, Length x) { return elements[e].box[0] < x; });
                for (auto at = first_near; at != metal2_by_x.end() && elements[*at].box[0] <= keep_out[2] + rules.metal2_space; ++at)
                    if (distance(elements[*at].box, keep_out) < static_cast<double>(rules.metal2_space)) keep.push_back(*at);
                std::sort(keep.begin(), keep.end());
                plans[net].runs.push_back(run);
                plans[net].keep.push_back(keep);
                plans[net].access.push_back({low, low + access_span});
            }
        }
        if (plans[net].runs.empty()) fail(unsatisfiable, "routing " + name + ": port " + names[net] + " has no room for a pin");
    }
}

// Choose every gate contact with z3 first: a place and a track for each gate such that no two
// break the poly rules, no two of different nets crowd each other's Metal1, and none crowds
// another net's contact strap or diffusion pin
void Router::choose_contacts() {
    preferred.assign(gates.size(), -1);
    z3::context context;
    Model model(context, budget, "contacts", name);
    std::set<int> pin_nodes;
    std::map<int, int> pin_node_net;
    for (int net = 1; net <= signals; ++net)
        for (int n : plans[net].diffusion) pin_node_net[n] = net;
    std::vector<z3::expr> pick;
    for (std::size_t g = 0; g < gates.size(); ++g) {
        pick.push_back(model.integer("contact:" + std::to_string(g)));
        z3::expr some = context.bool_val(false);
        for (std::size_t i = 0; i < gates[g].choices.size(); ++i) {
            const Choice& choice = gates[g].choices[i];
            bool open = usable(choice.node, gates[g].net) && usable(choice.cap, gates[g].net);
            for (const Neighbour& neighbour : near[choice.cap]) {
                auto found = pin_node_net.find(neighbour.other);
                if (found != pin_node_net.end() && found->second != gates[g].net) open = false;
            }
            if (open) some = some || pick[g] == static_cast<int>(i);
        }
        model.add(some, "contacts: places");
    }
    for (auto& [mine, clashes] : poly_clash)
        for (auto [other_gate, other_choice] : clashes)
            if (mine.first < other_gate)
                model.add(!(pick[mine.first] == mine.second && pick[other_gate] == other_choice), "contacts: poly");
    for (std::size_t a = 0; a < gates.size(); ++a)
        for (std::size_t b = a + 1; b < gates.size(); ++b) {
            if (gates[a].net == gates[b].net || std::abs(gates[a].x - gates[b].x) > 4 * cap) continue;
            for (std::size_t i = 0; i < gates[a].choices.size(); ++i)
                for (std::size_t j = 0; j < gates[b].choices.size(); ++j) {
                    const Box& one = elements[gates[a].choices[i].cap].box;
                    const Box& two = elements[gates[b].choices[j].cap].box;
                    if (distance(one, two) < static_cast<double>(rules.metal1_space))
                        model.add(!(pick[a] == static_cast<int>(i) && pick[b] == static_cast<int>(j)), "contacts: metal1");
                }
        }
    if (model.check({}, "gate contacts") != z3::sat) model.unsat("the gate contacts");
    for (std::size_t g = 0; g < gates.size(); ++g) preferred[g] = static_cast<int>(model.value(pick[g]));
    contact_stats = model.statistics();
    print_statistics(contact_stats);
}

}  // namespace knitflop::router
