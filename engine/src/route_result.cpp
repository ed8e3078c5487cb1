// Routing result: the conflicts reported for the widening, or the wires and their statistics

#include <algorithm>
#include <cstdlib>
#include <iostream>

#include "router.hpp"

namespace knitflop::router {

// Tally the conflicts left, give their places to the caller, and fail
void Router::report_conflicts() const {
    if (overused != 0 && std::getenv("KNITFLOP_DEBUG")) {
        std::set<int> terminal_nodes;
        for (int net = 1; net <= signals; ++net) for (int n : plans[net].diffusion) terminal_nodes.insert(n);
        for (std::size_t g = 0; g < gates.size(); ++g)
            if (chosen[g] >= 0) { terminal_nodes.insert(gates[g].choices[chosen[g]].node); terminal_nodes.insert(gates[g].choices[chosen[g]].cap); }
        std::map<std::string, int> tally;
        for (std::size_t e = 0; e < elements.size(); ++e) {
            if (users[e].empty()) continue;
            for (const Neighbour& neighbour : near[e])
                for (int user : users[neighbour.other])
                    for (int mine : users[e])
                        if (user != mine) {
                            bool a = terminal_nodes.count(static_cast<int>(e)), b = terminal_nodes.count(neighbour.other);
                            std::string key = std::string(a && b ? "terminal-terminal" : (a || b) ? "terminal-wire" : "wire-wire") +
                                              " layer " + std::to_string(elements[e].layer) + " x " + std::to_string(elements[e].box[0] / 2000 * 2);
                            ++tally[key];
                        }
        }
        for (auto& [key, number] : tally) std::cerr << "  " << key << ": " << number << "\n";
    }
    // Tell the caller where the conflicts stand
    if (overused != 0 && crowded) {
        for (std::size_t e = 0; e < elements.size(); ++e)
            if (!users[e].empty() && in_conflict(static_cast<int>(e)))
                crowded->push_back((elements[e].box[0] + elements[e].box[2]) / 2);
        for (Length place : small_places) crowded->push_back(place);
    }
    if (overused != 0)
        fail(unsatisfiable, "routing " + name + ": " + std::to_string(overused) + " shapes still in conflict after " +
                                std::to_string(std::min(iteration, iterations)) + " rounds");
}

// Read the wires
GridRoute Router::read_route() const {
    GridRoute route;
    for (std::size_t e = 0; e < elements.size(); ++e) {
        if (users[e].empty()) continue;
        const Element& element = elements[e];
        if (element.layer == cut) {
            route.via1.push_back(element.box);
            ++route.jumpers;
        } else if (element.layer == metal2) {
            route.metal2.push_back(element.box);
        } else {
            route.metal1.push_back(element.box);
        }
        ++route.elements;
        const std::string& net_name = names[users[e].front()];
        if (element.kind == Kind::node && element.layer == metal1 && !route.label_points.count(net_name))
            route.label_points[net_name] = {xs[element.column], row.track_y(tracks_low + element.track)};
    }
    route.pad_track.assign(pins.size(), -1);
    route.pad_x.assign(pins.size(), 0);
    for (std::size_t p = 0; p < pins.size(); ++p) {
        if (gate_of[p] < 0) continue;
        const Gate& gate = gates[gate_of[p]];
        if (chosen[gate_of[p]] < 0) fail(unsatisfiable, "routing " + name + ": gate of " + pins[p].net + " got no contact");
        const Choice& choice = gate.choices[chosen[gate_of[p]]];
        route.pad_track[p] = tracks_low + choice.track;
        route.pad_x[p] = gate.x + choice.step * shift;
    }
    for (int net = 1; net <= signals; ++net) {
        if (run_of[net] < 0) continue;
        const std::vector<int>& run = plans[net].runs[run_of[net]];
        const Element& first = elements[run.front()];
        const Element& last = elements[run.back()];
        Length y = row.track_y(tracks_low + first.track);
        route.port_boxes[names[net]] = {first.box[0], y - half, last.box[2], y + half};
        route.label_points[names[net]] = {(xs[first.column] + xs[last.column]) / 2 / rules.grid * rules.grid, y};
    }
    // Count each pin's access points at every site phase, the least of both flips, and the
    // platform's vertical Metal2 tracks that cross the cell clear of its Metal2 at every phase
    auto modulo = [](Length value, Length base) { return ((value % base) + base) % base; };
    auto points_in = [&](Length low, Length high, Length residue) {
        Length first = low + modulo(residue - low, pitch);
        return first > high ? 0 : static_cast<int>((high - first) / pitch) + 1;
    };
    int phases = static_cast<int>(pitch / lattice);
    json access_points = json::object();
    for (int net = 1; net <= signals; ++net) {
        if (run_of[net] < 0) continue;
        auto [low, high] = plans[net].access[run_of[net]];
        json counts = json::array();
        for (int phase = 0; phase < phases; ++phase) {
            Length offset = modulo(-phase * row_template.site_width, pitch);
            Length mirrored = modulo(width + phase * row_template.site_width, pitch);
            counts.push_back(std::min(points_in(low, high, offset), points_in(low, high, mirrored)));
        }
        access_points[names[net]] = counts;
    }
    json free_tracks = json::array();
    for (int phase = 0; phase < phases; ++phase) {
        int total = 0, free = 0;
        for (Length x = modulo(-phase * row_template.site_width, pitch); x <= width; x += pitch) {
            ++total;
            bool clear = true;
            for (const Box& box : route.metal2)
                if (box[0] - rules.metal2_space < x + half2 && box[2] + rules.metal2_space > x - half2) clear = false;
            free += clear;
        }
        free_tracks.push_back({{"tracks", total}, {"free", free}});
    }

    double seconds = std::chrono::duration<double>(std::chrono::steady_clock::now() - start_time).count();
    // The routing's z3 figures are those of its gate contact solve
    route.stats = {{"level", "routing"}, {"name", name}, {"columns", column_count}, {"elements", elements.size()},
                   {"near_pairs", pairs}, {"rounds", iteration}, {"vias", route.jumpers},
                   {"metal2_shapes", route.metal2.size()}, {"pin_access_points", access_points},
                   {"free_metal2_tracks", free_tracks},
                   {"metal_elements", route.elements}, {"grown", grown}, {"grown_in_rounds", grown_in_rounds},
                   {"repaired_nets", repaired}, {"repaired_groups", regrouped}, {"repair_passes", repair_pass},
                   {"seconds", seconds},
                   {"variables", contact_stats.value("variables", 0)}, {"assertions", contact_stats.value("assertions", 0)},
                   {"rlimit_used", contact_stats.value("rlimit_used", std::uint64_t{0})},
                   {"checks", contact_stats.value("checks", json::array())}, {"contacts", contact_stats}};
    return route;
}

}  // namespace knitflop::router
