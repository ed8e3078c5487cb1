// Path search: one net's tree grown by A* searches from its pin run or first terminal

#include <algorithm>
#include <cstdlib>
#include <iostream>
#include <tuple>

#include "router.hpp"

namespace knitflop::router {

// Set up the path prices and the centre lines of the shapes
void Router::start_search() {
    // Keep the path prices between searches and reset only the shapes that a search reached
    path_cost.assign(elements.size(), 1e300);
    path_from.assign(elements.size(), -1);
    landing_of.assign(elements.size(), -1);
    landing1_of.assign(elements.size(), -1);
    aimed.assign(elements.size(), 0);
    in_tree.assign(elements.size(), 0);

    // Centre lines of the shapes, for the A* bound of a search: every step costs at least its
    // base price, which is the length along a track and 600 per track pitch up or down
    centre_x0.assign(elements.size(), 0);
    centre_x1.assign(elements.size(), 0);
    centre_y0.assign(elements.size(), 0);
    centre_y1.assign(elements.size(), 0);
    for (std::size_t e = 0; e < elements.size(); ++e) {
        const Element& element = elements[e];
        Length x = (element.box[0] + element.box[2]) / 2, y = (element.box[1] + element.box[3]) / 2;
        centre_x0[e] = centre_x1[e] = x;
        centre_y0[e] = centre_y1[e] = y;
        if (element.kind == Kind::horizontal) {
            centre_x0[e] = element.box[0];
            centre_x1[e] = element.box[2];
        } else if (element.kind == Kind::vertical) {
            centre_y0[e] = element.box[1];
            centre_y1[e] = element.box[3];
        } else if (element.kind == Kind::base && element.track >= 0) {
            centre_y0[e] = centre_y1[e] = row.track_y(tracks_low + element.track);
        }
    }
    climb = 600.0 / static_cast<double>(row.track_pitch);

    // Mark the hard lists for the path's own clashes
    hard_marks.assign(elements.size(), 0);
    for (std::size_t e = 0; e < elements.size(); ++e)
        for (int other : hard_near[e]) hard_marks[e] |= mark_of(other);
    list_bridges();

    // Copy the links of the grid flat, with the vias marked
    graph_first.assign(elements.size() + 1, 0);
    graph.clear();
    is_via.assign(elements.size(), 0);
    for (std::size_t e = 0; e < elements.size(); ++e) {
        graph_first[e] = graph.size();
        graph.insert(graph.end(), elements[e].neighbours.begin(), elements[e].neighbours.end());
        is_via[e] = elements[e].kind == Kind::via;
    }
    graph_first[elements.size()] = graph.size();
}

// Keep the heap order from an entry up to the top
void Router::sift_up(std::size_t at) {
    Entry entry = queue[at];
    while (at > 0) {
        std::size_t parent = (at - 1) / 4;
        if (!sooner(entry, queue[parent])) break;
        queue[at] = queue[parent];
        at = parent;
    }
    queue[at] = entry;
}

// Keep the heap order from an entry down to the leaves
void Router::sift_down(std::size_t at) {
    Entry entry = queue[at];
    std::size_t count = queue.size();
    while (true) {
        std::size_t first = 4 * at + 1;
        if (first >= count) break;
        std::size_t best = first;
        for (std::size_t child = first + 1; child < std::min(first + 4, count); ++child)
            if (sooner(queue[child], queue[best])) best = child;
        if (!sooner(queue[best], entry)) break;
        queue[at] = queue[best];
        at = best;
    }
    queue[at] = entry;
}

void Router::push(const Entry& entry) {
    queue.push_back(entry);
    sift_up(queue.size() - 1);
}

Router::Entry Router::pop() {
    Entry top = queue.front();
    queue.front() = queue.back();
    queue.pop_back();
    if (!queue.empty()) sift_down(0);
    return top;
}

// List the bridged near shapes of every shape with the shapes that fill each gap
void Router::list_bridges() {
    bridge_first.assign(elements.size() + 1, 0);
    bridges.clear();
    bridge_shapes.clear();
    for (std::size_t e = 0; e < elements.size(); ++e) {
        bridge_first[e] = bridges.size();
        for (const Neighbour& neighbour : near[e]) {
            if (neighbour.kind != Near::bridged) continue;
            std::vector<int> shapes = shapes_between(neighbour);
            bridges.push_back({neighbour.other, bridge_shapes.size(), bridge_shapes.size() + shapes.size()});
            bridge_shapes.insert(bridge_shapes.end(), shapes.begin(), shapes.end());
        }
    }
    bridge_first[elements.size()] = bridges.size();
}

// Fill the horizontal wires that merge shapes of a net lying too close together. A pass that
// fills nothing ends the loop. A bridge of a net's shape is open when the shape across it is the
// net's and a shape between is not. Only a bridge of a shape filled in the last pass can be open
// after it, so another pass runs only when such a bridge is open.
void Router::fill_bridges(int net) {
    const char* mine = owns[net].data();
    auto across_is_mine = [&](const Bridge& bridge) { return mine[bridge.other] || fixed_net[bridge.other] == net; };
    auto open = [&](const Bridge& bridge) {
        if (!across_is_mine(bridge)) return false;
        for (std::size_t at = bridge.first; at < bridge.last; ++at)
            if (!mine[bridge_shapes[at]]) return true;
        return false;
    };
    std::size_t filled_from = owned[net].size();
    while (true) {
        // Look for an open bridge of the shapes filled in the last pass
        if (filled_from < owned[net].size()) {
            bool any = false;
            for (std::size_t index = filled_from; index < owned[net].size() && !any; ++index) {
                int e = owned[net][index];
                for (std::size_t b = bridge_first[e]; b < bridge_first[e + 1] && !any; ++b) any = open(bridges[b]);
            }
            if (!any) return;
        }

        // Fill every open bridge of the net's shapes in turn
        bool filled = false;
        std::vector<int> current = owned[net];
        filled_from = current.size();
        for (int e : current) {
            for (std::size_t b = bridge_first[e]; b < bridge_first[e + 1]; ++b) {
                const Bridge& bridge = bridges[b];
                if (!across_is_mine(bridge)) continue;
                for (std::size_t at = bridge.first; at < bridge.last; ++at) {
                    int between = bridge_shapes[at];
                    if (!mine[between]) {
                        occupy(net, between);
                        filled = true;
                    }
                }
            }
        }
        if (!filled) return;
    }
}

// Count the shapes of the last few steps of a path that a new shape may not stand beside. The
// prices see only shapes already laid, so without this count a path crowds itself, as an
// upright Metal1 landing does with the node one track over in its column. The search walks the
// last steps once for each shape it expands; no relaxation from that shape changes them, since
// every step costs more than nothing.
void Router::walk_path(int from) {
    walked.clear();
    walked_marks.clear();
    walked_union = 0;
    for (int at = from, step = 0; step < path_reach && at >= 0 && !in_tree[at]; ++step, at = path_from[at])
        for (int shape : {at, landing1_of[at], landing_of[at]})
            if (shape >= 0) {
                walked.push_back(shape);
                walked_marks.push_back(mark_of(shape));
                walked_union |= walked_marks.back();
            }
}

// A step and its two landings are distinct shapes, and each hard list holds a shape once, so the
// count is a look-up for each shape walked whose mark the hard list holds. A straight count over
// the short list is quicker than a binary search, whose branches the processor cannot foresee.
int Router::path_clashes(int shape) const {
    std::uint64_t marks = hard_marks[shape];
    if ((marks & walked_union) == 0) return 0;
    const std::vector<int>& hard = hard_near[shape];
    int count = 0;
    for (std::size_t index = 0; index < walked.size(); ++index)
        if (marks & walked_marks[index]) count += static_cast<int>(std::count(hard.begin(), hard.end(), walked[index]));
    return count;
}

// Least price from a shape to the nearest goal
double Router::bound(int e) const {
    double best = 1e300;
    for (auto [x, y] : goals) {
        Length dx = std::max<Length>(0, std::max(centre_x0[e] - x, x - centre_x1[e]));
        Length dy = std::max<Length>(0, std::max(centre_y0[e] - y, y - centre_y1[e]));
        best = std::min(best, static_cast<double>(dx) + climb * static_cast<double>(dy));
    }
    return best;
}

// Grow one net's tree: from its run or first terminal, join the nearest terminal each time
bool Router::route_net(int net) {
    NetPlan& plan = plans[net];
    for (int e : tree) in_tree[e] = 0;
    tree.clear();
    auto add_tree = [&](int e) {
        if (!in_tree[e]) { in_tree[e] = 1; tree.push_back(e); occupy(net, e); }
    };
    std::vector<int> pending_nodes = plan.diffusion;
    std::vector<int> pending_gates = plan.gate_list;

    // Start from the cheapest pin run of a port
    if (plan.port) {
        double best = 1e300;
        int pick = -1;
        Length centre = (reach[net].first + reach[net].second) / 2;
        for (std::size_t r = 0; r < plan.runs.size(); ++r) {
            double cost = 0;
            for (int e : plan.runs[r]) cost += price(e, net);
            for (int e : plan.keep[r])
                if (!users[e].empty()) cost += (base_cost(e) + history[e]) * pressure * static_cast<double>(users[e].size());
            Length middle = (elements[plan.runs[r].front()].box[0] + elements[plan.runs[r].back()].box[2]) / 2;
            cost += 0.5 * static_cast<double>(std::abs(middle - centre));
            if (cost < best) { best = cost; pick = static_cast<int>(r); }
        }
        run_of[net] = pick;
        for (int e : plan.keep[pick]) ++kept_clear[e];
        for (int e : plan.runs[pick]) add_tree(e);
    } else if (!pending_nodes.empty()) {
        add_tree(pending_nodes.front());
        pending_nodes.erase(pending_nodes.begin());
    }

    // Join terminals one by one
    while (true) {
        pending_nodes.erase(std::remove_if(pending_nodes.begin(), pending_nodes.end(), [&](int n) { return in_tree[n] != 0; }),
                            pending_nodes.end());
        if (pending_nodes.empty() && pending_gates.empty()) break;
        for (int e : searched) { path_cost[e] = 1e300; path_from[e] = -1; landing_of[e] = -1; landing1_of[e] = -1; }
        searched.clear();
        queue.clear();
        std::map<int, std::pair<int, int>> target;  // node -> (gate or -1, choice)
        for (int n : pending_nodes) target[n] = {-1, -1};
        for (int g : pending_gates)
            for (int i : open_choices(g, net)) target.emplace(gates[g].choices[i].node, std::make_pair(g, i));

        // A gate-only net starts from any contact of its first gate
        std::vector<int> starts;
        if (tree.empty()) {
            int g = pending_gates.front();
            for (int i : open_choices(g, net)) {
                int n = gates[g].choices[i].node;
                double start = choice_price(g, i, net) + price(n, net);
                if (start < path_cost[n]) { path_cost[n] = start; searched.push_back(n); starts.push_back(n); }
            }
            pending_gates.erase(pending_gates.begin());
            for (std::size_t i = 0; i < gates[g].choices.size(); ++i) target.erase(gates[g].choices[i].node);
        }
        for (auto& [n, owner] : target) aimed[n] = 1;
        goals.clear();
        for (auto& [n, owner] : target) goals.push_back({centre_x0[n], centre_y0[n]});
        for (int n : starts) queue.push_back({path_cost[n] + bound(n), path_cost[n], n});
        for (int e : tree) { path_cost[e] = 0; searched.push_back(e); queue.push_back({bound(e), 0.0, e}); }
        for (std::size_t at = queue.size() / 4 + 1; at-- > 0;)
            if (at < queue.size()) sift_down(at);
        int reached = -1;
        double reached_cost = 1e300;
        while (!queue.empty()) {
            auto [least, distance_so_far, e] = pop();
            if (distance_so_far > path_cost[e]) continue;
            if (least >= reached_cost) break;
            walk_path(e);
            auto hit = aimed[e] ? target.find(e) : target.end();
            if (hit != target.end() && (!in_tree[e] || hit->second.first >= 0)) {
                double finish = distance_so_far;
                if (hit->second.first >= 0) {
                    int contact = gates[hit->second.first].choices[hit->second.second].cap;
                    finish += choice_price(hit->second.first, hit->second.second, net) +
                              (base_cost(contact) + history[contact]) * pressure * path_clashes(contact);
                }
                if (finish < reached_cost) { reached_cost = finish; reached = e; }
            }
            for (std::size_t link = graph_first[e]; link < graph_first[e + 1]; ++link) {
                int other = graph[link];
                if (!usable(other, net)) continue;
                int landing = -1, landing2 = -1;
                double step = price_with(other, net, path_clashes(other));
                if (is_via[other]) {
                    // Take the cheaper of the flat and the upright landing on each layer
                    int c = site_column[elements[other].column], t = elements[other].track;
                    double best_lower = 1e300;
                    for (int option : {caps[c][t], upright1[c][t]}) {
                        if (option < 0 || !usable(option, net)) continue;
                        double option_price = price_with(option, net, path_clashes(option));
                        if (option_price < best_lower) { best_lower = option_price; landing = option; }
                    }
                    if (landing < 0) continue;
                    double best_landing = 1e300;
                    for (int option : {m2cap[elements[other].column][elements[other].upper],
                                       m2upright[elements[other].column][elements[other].upper]}) {
                        if (option < 0 || !usable(option, net)) continue;
                        double option_price = price_with(option, net, path_clashes(option));
                        if (option_price < best_landing) { best_landing = option_price; landing2 = option; }
                    }
                    if (landing2 < 0) continue;
                    step += best_lower + best_landing;
                }
                if (distance_so_far + step < path_cost[other]) {
                    if (path_cost[other] >= 1e300) searched.push_back(other);
                    path_cost[other] = distance_so_far + step;
                    path_from[other] = e;
                    landing_of[other] = landing2;
                    landing1_of[other] = landing;

                    // Leave out of the queue a shape whose bound reaches the best finish, since
                    // the search would stop at it
                    if (path_cost[other] >= reached_cost) continue;
                    double least_there = path_cost[other] + bound(other);
                    if (least_there < reached_cost) push({least_there, path_cost[other], other});
                }
            }
        }
        if (reached < 0) {
            if (std::getenv("KNITFLOP_DEBUG")) {
                std::cerr << "net " << names[net] << " tree " << tree.size() << " pending nodes";
                for (int n : pending_nodes)
                    std::cerr << " (" << xs[elements[n].column] << "," << elements[n].track << " usable " << usable(n, net)
                              << " closed " << closed[n].size() << " fixed " << elements[n].fixed << ")";
                std::cerr << " gates " << pending_gates.size() << "\n";
                for (int n : pending_nodes)
                    for (std::size_t e = 0; e < elements.size(); ++e)
                        if (elements[e].column == elements[n].column && elements[e].kind != Kind::base)
                            std::cerr << "   kind " << static_cast<int>(elements[e].kind) << " track " << elements[e].track
                                      << " usable " << usable(static_cast<int>(e), net) << " users " << users[e].size()
                                      << " in tree " << static_cast<int>(in_tree[e]) << "\n";
            }
            return false;
        }

        // Take the path into the tree
        for (auto& [n, owner] : target) aimed[n] = 0;
        auto hit = target.find(reached);
        for (int e = reached; e >= 0 && !in_tree[e]; e = path_from[e]) {
            add_tree(e);
            if (elements[e].kind == Kind::via) {
                add_tree(landing1_of[e]);
                add_tree(landing_of[e]);
            }
            if (path_from[e] < 0) {
                // The start of a gate-only net: find which contact it was
                for (std::size_t g = 0; g < gates.size(); ++g)
                    if (gates[g].net == net)
                        for (std::size_t i = 0; i < gates[g].choices.size(); ++i)
                            if (gates[g].choices[i].node == e && chosen[g] < 0 &&
                                std::find(pending_gates.begin(), pending_gates.end(), static_cast<int>(g)) == pending_gates.end()) {
                                chosen[g] = static_cast<int>(i);
                                add_tree(gates[g].choices[i].cap);
                            }
            }
        }
        if (hit->second.first >= 0) {
            int g = hit->second.first;
            chosen[g] = hit->second.second;
            add_tree(gates[g].choices[chosen[g]].cap);
            pending_gates.erase(std::remove(pending_gates.begin(), pending_gates.end(), g), pending_gates.end());
        } else {
            pending_nodes.erase(std::remove(pending_nodes.begin(), pending_nodes.end(), reached), pending_nodes.end());
        }
    }

    // Fill the horizontal wires that merge shapes of this net lying too close together
    fill_bridges(net);

    // Grow small pieces at a price
    grow_pieces(net, true);
    return true;
}

}  // namespace knitflop::router
