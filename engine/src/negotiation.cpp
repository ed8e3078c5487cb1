// Negotiated congestion: route every net, price shared and crowded shapes up, repeat

#include <algorithm>
#include <cstdlib>
#include <iostream>

#include "router.hpp"

namespace knitflop::router {

// Set up the users, prices and ownership of every shape
void Router::start_negotiation() {
    users.assign(elements.size(), {});
    history.assign(elements.size(), 0.0);
    chosen.assign(gates.size(), -1);
    owned.assign(names.size(), {});
    owns.assign(names.size(), std::vector<char>(elements.size(), 0));
    run_of.assign(names.size(), -1);
    near_users.assign(elements.size(), 0);
    own_users.assign(names.size() * elements.size(), 0);
    kept_clear.assign(elements.size(), 0);

    // Tabulate the base price of each shape
    base_price.assign(elements.size(), 0.0);
    for (std::size_t e = 0; e < elements.size(); ++e) {
        const Element& element = elements[e];
        // Metal2 costs more than Metal1 so that it is used only where Metal1 cannot close a net
        double layer_factor = element.layer == metal2 ? 1.5 : 1.0;
        switch (element.kind) {
            case Kind::horizontal: base_price[e] = layer_factor * static_cast<double>(element.box[2] - element.box[0]); break;
            case Kind::vertical: base_price[e] = layer_factor * 600.0; break;
            case Kind::via: base_price[e] = 900.0; break;
            default: base_price[e] = 20.0;
        }
    }
}

void Router::count_use(int net, int e, int step) {
    int* own = &own_users[static_cast<std::size_t>(net) * shape_count];
    near_users[e] += step;
    own[e] += step;
    for (std::size_t at = close_first[e]; at < close_first[e + 1]; ++at) {
        near_users[close[at].other] += step;
        if (!close[at].hard) own[close[at].other] += step;
    }
}

double Router::choice_price(int gate, int index, int net) const {
    const Choice& choice = gates[gate].choices[index];
    double cost = price(choice.cap, net);
    int clashes = 0;
    auto found = poly_clash.find({gate, index});
    if (found != poly_clash.end())
        for (auto [other_gate, other_choice] : found->second) clashes += chosen[other_gate] == other_choice;
    auto memory = choice_history.find({gate, index});
    double remembered = memory == choice_history.end() ? 0.0 : memory->second;
    double moved = index == preferred[gate] ? 0.0 : 300.0;
    return cost + moved + (400.0 + remembered) * (1.0 + pressure * clashes) - 400.0;
}

// Tell whether a contact choice keeps the poly rules with every contact chosen so far. A gate
// takes only such choices while it has any, since a poly clash is a fault no wire can mend.
bool Router::clash_free(int gate, int index) const {
    auto found = poly_clash.find({gate, index});
    if (found == poly_clash.end()) return true;
    for (auto [other_gate, other_choice] : found->second)
        if (chosen[other_gate] == other_choice) return false;
    return true;
}

std::vector<int> Router::open_choices(int gate, int net) const {
    std::vector<int> open, clear;
    for (std::size_t i = 0; i < gates[gate].choices.size(); ++i) {
        if (!usable(gates[gate].choices[i].node, net) || !usable(gates[gate].choices[i].cap, net)) continue;
        open.push_back(static_cast<int>(i));
        if (clash_free(gate, static_cast<int>(i))) clear.push_back(static_cast<int>(i));
    }
    return clear.empty() ? open : clear;
}

void Router::occupy(int net, int e) {
    if (std::find(users[e].begin(), users[e].end(), net) == users[e].end()) {
        users[e].push_back(net);
        count_use(net, e, 1);
    }
    if (!owns[net][e]) {
        owns[net][e] = 1;
        owned[net].push_back(e);
    }
}

void Router::release(int net) {
    for (int e : owned[net]) {
        auto found = std::find(users[e].begin(), users[e].end(), net);
        if (found != users[e].end()) {
            users[e].erase(found);
            count_use(net, e, -1);
        }
        owns[net][e] = 0;
    }
    owned[net].clear();
    for (int g : plans[net].gate_list) chosen[g] = -1;
    if (run_of[net] >= 0)
        for (int e : plans[net].keep[run_of[net]]) --kept_clear[e];
    run_of[net] = -1;
}

// Tell whether a near shape is one of this net's, closer than the space rule across a gap
// that filling the shapes between would close
bool Router::bridges_own(const Neighbour& neighbour, int net) const {
    if (neighbour.kind != Near::bridged) return false;
    return owns[net][neighbour.other] != 0 || fixed_net[neighbour.other] == net;
}

// List the shapes that fill such a gap: the node between two stacked shapes, or the wires and
// nodes along the track
std::vector<int> Router::shapes_between(const Neighbour& neighbour) const {
    std::vector<int> shapes;
    bool lower = neighbour.layer == metal1;
    if (neighbour.filler >= 0) return std::vector<int>{neighbour.filler};
    if (neighbour.upright) {
        shapes.push_back(lower ? vertical[neighbour.from][neighbour.band] : m2vertical[neighbour.from][neighbour.band]);
        shapes.push_back(lower ? node[neighbour.from][neighbour.band] : m2node[neighbour.from][neighbour.band]);
        shapes.push_back(lower ? node[neighbour.from][neighbour.band + 1] : m2node[neighbour.from][neighbour.band + 1]);
        return shapes;
    }
    if (neighbour.from == neighbour.to)
        shapes.push_back(lower ? node[neighbour.from][neighbour.band] : m2node[neighbour.from][neighbour.band]);
    for (int c = neighbour.from; c < neighbour.to; ++c) {
        shapes.push_back(wire_at(neighbour.layer, c, neighbour.band));
        shapes.push_back(lower ? node[c][neighbour.band] : m2node[c][neighbour.band]);
        shapes.push_back(lower ? node[c + 1][neighbour.band] : m2node[c + 1][neighbour.band]);
    }
    return shapes;
}

// Keep a copy of the routing of a list of nets
Saved Router::save_nets(const std::vector<int>& nets) const {
    Saved saved{nets, {}, {}, {}};
    for (int net : nets) {
        saved.owned.push_back(owned[net]);
        saved.chosen.emplace_back();
        for (int g : plans[net].gate_list) saved.chosen.back().push_back(chosen[g]);
        saved.run.push_back(run_of[net]);
    }
    return saved;
}

// Lay a kept copy back
void Router::restore_nets(const Saved& saved) {
    for (int net : saved.nets) release(net);
    for (std::size_t i = 0; i < saved.nets.size(); ++i) {
        int net = saved.nets[i];
        for (int e : saved.owned[i]) occupy(net, e);
        for (std::size_t g = 0; g < plans[net].gate_list.size(); ++g) chosen[plans[net].gate_list[g]] = saved.chosen[i][g];
        run_of[net] = saved.run[i];
        if (run_of[net] >= 0)
            for (int e : plans[net].keep[run_of[net]]) ++kept_clear[e];
    }
}

// Print a shape in conflict with its users and the users near it
void Router::print_conflict(const char* label, int e) const {
    std::cerr << label << " " << static_cast<int>(elements[e].kind) << " layer " << elements[e].layer << " x " << elements[e].box[0]
              << ".." << elements[e].box[2] << " y " << elements[e].box[1] << ".." << elements[e].box[3] << " kept "
              << kept_clear[e] << " users";
    for (int user : users[e]) std::cerr << " " << names[user];
    std::cerr << " near:";
    for (const Neighbour& neighbour : near[e])
        for (int user : users[neighbour.other])
            std::cerr << " [" << static_cast<int>(elements[neighbour.other].kind) << " " << names[user] << " "
                      << static_cast<int>(neighbour.kind) << " x " << elements[neighbour.other].box[0] << " y "
                      << elements[neighbour.other].box[1] << "]";
    std::cerr << "\n";
}

// Negotiate: route all nets in a fixed order, the widest first, for a counted number of rounds
void Router::negotiate() {
    for (int net = 1; net <= signals; ++net) net_order.push_back(net);
    std::sort(net_order.begin(), net_order.end(), [&](int a, int b) {
        Length span_a = reach[a].second - reach[a].first, span_b = reach[b].second - reach[b].first;
        return span_a != span_b ? span_a > span_b : a < b;
    });

    for (iteration = 1; iteration <= iterations; ++iteration) {
        for (int net : net_order) {
            release(net);
            if (!route_net(net)) fail(unsatisfiable, "routing " + name + ": net " + names[net] + " cannot reach all its pins");
        }

        // Count shapes in conflict and price them for the next round
        bool last = iteration == iterations || (best_overused >= 0 && iteration - best_round >= patience_now());
        overused = 0;
        int shared_shape = 0, same_net_close = 0, other_net_close = 0;
        for (std::size_t e = 0; debug && e < elements.size(); ++e) {
            if (users[e].size() > 1) ++shared_shape;
            for (const Neighbour& neighbour : near[e])
                for (int user : users[neighbour.other])
                    for (int mine : users[e]) {
                        if (user == mine && neighbour.kind == Near::hard) ++same_net_close;
                        if (user != mine) ++other_net_close;
                    }
        }
        if (std::getenv("KNITFLOP_DEBUG") && (iteration % 10 == 0 || iteration == 1))
            std::cerr << "round " << iteration << " pressure " << pressure << ": shared " << shared_shape
                      << " same-net close " << same_net_close << " other-net close " << other_net_close << "\n";
        for (std::size_t e = 0; e < elements.size(); ++e) {
            if (users[e].empty()) continue;
            bool bad = in_conflict(static_cast<int>(e));
            if (bad && std::getenv("KNITFLOP_DEBUG") && last && overused < 40) print_conflict("conflict", static_cast<int>(e));
            if (bad) {
                ++overused;
                history[e] += base_cost(static_cast<int>(e));
            }
        }
        for (std::size_t g = 0; g < gates.size(); ++g) {
            auto found = poly_clash.find({static_cast<int>(g), chosen[g]});
            if (found == poly_clash.end()) continue;
            for (auto [other_gate, other_choice] : found->second)
                if (chosen[other_gate] == other_choice) {
                    if (std::getenv("KNITFLOP_DEBUG") && last)
                        std::cerr << "poly clash " << names[gates[g].net] << " at " << gates[g].x << " choice "
                                  << gates[g].choices[chosen[g]].step << "/" << gates[g].choices[chosen[g]].track << " with "
                                  << names[gates[other_gate].net] << " at " << gates[other_gate].x << " choice "
                                  << gates[other_gate].choices[other_choice].step << "/" << gates[other_gate].choices[other_choice].track << "\n";
                    ++overused;
                    choice_history[{static_cast<int>(g), chosen[g]}] += 200.0;
                }
        }
        if (std::getenv("KNITFLOP_DEBUG")) std::cerr << "round " << iteration << " overused " << overused << "\n";
        if (overused == 0) break;

        // Stop early when the count of shapes in conflict has not fallen for a while
        if (best_overused < 0 || overused < best_overused) {
            best_overused = overused;
            best_round = iteration;
            best_routing = save_nets(net_order);
        } else if (iteration - best_round >= patience_now()) {
            break;
        }
        pressure *= 1.3;
    }
    // Go back to the round with the fewest conflicts
    if (overused > 0 && best_overused >= 0 && best_overused < overused) {
        restore_nets(best_routing);
        overused = best_overused;
        if (debug) std::cerr << "back to round " << best_round << " with " << overused << " conflicts\n";
    }
}

}  // namespace knitflop::router
