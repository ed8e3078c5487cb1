// Small pieces: metal grown to the least area and joined to its own net

#include <algorithm>
#include <cstdlib>
#include <iostream>

#include "router.hpp"

namespace knitflop::router {

// Area of the union of boxes
double Router::union_area(const std::vector<Box>& boxes) {
    std::vector<Length> xs_cut, ys_cut;
    for (const Box& box : boxes) { xs_cut.push_back(box[0]); xs_cut.push_back(box[2]); ys_cut.push_back(box[1]); ys_cut.push_back(box[3]); }
    std::sort(xs_cut.begin(), xs_cut.end());
    std::sort(ys_cut.begin(), ys_cut.end());
    double area = 0;
    for (std::size_t i = 0; i + 1 < xs_cut.size(); ++i)
        for (std::size_t j = 0; j + 1 < ys_cut.size(); ++j) {
            Length x = (xs_cut[i] + xs_cut[i + 1]) / 2, y = (ys_cut[j] + ys_cut[j + 1]) / 2;
            if (xs_cut[i + 1] == xs_cut[i] || ys_cut[j + 1] == ys_cut[j]) continue;
            for (const Box& box : boxes)
                if (x > box[0] && x < box[2] && y > box[1] && y < box[3]) {
                    area += static_cast<double>(xs_cut[i + 1] - xs_cut[i]) * static_cast<double>(ys_cut[j + 1] - ys_cut[j]);
                    break;
                }
        }
    return area;
}

// List the fixed straps of each net
void Router::start_pieces() {
    fixed_of.assign(names.size(), {});
    for (std::size_t e = 0; e < elements.size(); ++e)
        if (elements[e].kind == Kind::base && elements[e].fixed > 0) fixed_of[elements[e].fixed].push_back(static_cast<int>(e));
    piece_of.assign(elements.size(), -1);
    list_touching();
}

// List for every shape the shapes it touches
void Router::list_touching() {
    touch_first.assign(elements.size() + 1, 0);
    touch.clear();
    for (std::size_t e = 0; e < elements.size(); ++e) {
        touch_first[e] = touch.size();
        for (const Neighbour& neighbour : near[e])
            if (neighbour.kind == Near::touching) touch.push_back(neighbour.other);
    }
    touch_first[elements.size()] = touch.size();
}

// Grow a net's Metal1 and Metal2 pieces below the least area, one wire and node at a time
// from a node of the piece. Inside the negotiation the cheapest growth is taken whatever its
// users, so that other nets are priced out of the room a small piece needs; at the end only
// free shapes are taken. Returns the places of the pieces that could not grow.
std::vector<Length> Router::grow_pieces(int net, bool priced) {
    std::vector<Length> small;
    for (int layer : {static_cast<int>(metal1), static_cast<int>(metal2)}) {
        // Split the net's metal of the layer into touching pieces
        std::vector<int> metal;
        for (int e : owned[net]) if (elements[e].layer == layer) metal.push_back(e);
        if (layer == metal1) metal.insert(metal.end(), fixed_of[net].begin(), fixed_of[net].end());
        // Only the fixed straps carry a fixed net
        auto in_metal = [&](int e) { return owns[net][e] != 0 || fixed_net[e] == net; };
        double least_area = layer == metal1 ? rules.metal1_area : rules.metal2_area;
        std::vector<std::vector<int>> pieces;
        for (int start : metal) {
            if (piece_of[start] >= 0) continue;
            int index = static_cast<int>(pieces.size());
            pieces.push_back({start});
            std::vector<int> stack = {start};
            piece_of[start] = index;
            while (!stack.empty()) {
                int e = stack.back();
                stack.pop_back();
                // Touching shapes share a layer
                for (std::size_t at = touch_first[e]; at < touch_first[e + 1]; ++at) {
                    int other = touch[at];
                    if (piece_of[other] < 0 && in_metal(other)) {
                        piece_of[other] = index;
                        pieces.back().push_back(other);
                        stack.push_back(other);
                    }
                }
            }
        }
        for (int e : metal) piece_of[e] = -1;
        for (std::vector<int>& members : pieces) {
            for (int attempt = 0; attempt < 8; ++attempt) {
                // Skip the exact union when the wires along tracks, which never overlap one
                // another, hold the least area by themselves
                std::vector<Box> boxes;
                double along = 0;
                for (int e : members) {
                    const Box& box = elements[e].box;
                    boxes.push_back(box);
                    if (elements[e].kind == Kind::horizontal)
                        along += static_cast<double>(box[2] - box[0]) * static_cast<double>(box[3] - box[1]);
                }
                if (along >= least_area || union_area(boxes) >= least_area) break;

                // List the growths from each node: along its track, else up or down its column
                double best = 1e300;
                int best_wire = -1, best_far = -1;
                for (int e : members) {
                    if (elements[e].kind != Kind::node) continue;
                    int c = elements[e].column, t = elements[e].track;
                    int count_here = layer == metal1 ? column_count : site_count;
                    int tracks_here = layer == metal1 ? track_count : m2_count;
                    std::vector<std::pair<int, int>> growths;
                    for (int side : {1, -1}) {
                        int next = c + side;
                        if (next < 0 || next >= count_here) continue;
                        growths.push_back({wire_at(layer, side > 0 ? c : next, t), layer == metal1 ? node[next][t] : m2node[next][t]});
                    }
                    for (int side : {1, -1}) {
                        int next = t + side;
                        if (next < 0 || next >= tracks_here) continue;
                        int lower = std::min(t, next);
                        growths.push_back({layer == metal1 ? vertical[c][lower] : m2vertical[c][lower],
                                           layer == metal1 ? node[c][next] : m2node[c][next]});
                    }
                    for (auto [wire, far] : growths) {
                        if (wire < 0 || owns[net][far]) continue;
                        if (priced) {
                            if (!usable(wire, net) || !usable(far, net)) continue;
                            double cost = price(wire, net) + price(far, net);
                            if (cost < best) { best = cost; best_wire = wire; best_far = far; }
                        } else if (best_wire < 0 && free_for(wire, net) && free_for(far, net)) {
                            best_wire = wire;
                            best_far = far;
                        }
                    }
                }
                if (best_wire < 0) {
                    if (!priced && std::getenv("KNITFLOP_DEBUG")) {
                        std::cerr << "small piece of " << names[net] << " on layer " << layer << ":";
                        for (int e : members) std::cerr << " [" << static_cast<int>(elements[e].kind) << " " << elements[e].box[0] << "," << elements[e].box[1] << "]";
                        std::cerr << "\n";
                    }
                    small.push_back((elements[members.front()].box[0] + elements[members.front()].box[2]) / 2);
                    break;
                }
                occupy(net, best_wire);
                occupy(net, best_far);
                members.push_back(best_wire);
                members.push_back(best_far);
                if (priced) ++grown_in_rounds;
                else ++grown;
            }
        }
    }
    return small;
}

// Grow the small pieces left after the repair on free shapes alone, and close the notches
void Router::finish_pieces() {
    if (overused == 0) {
        for (int net = 1; net <= signals; ++net) {
            std::vector<Length> small = grow_pieces(net, false);
            overused += static_cast<int>(small.size());
            small_places.insert(small_places.end(), small.begin(), small.end());
        }

        // Join grown metal to a piece of its own net that it now nears: a gap below the space
        // rule between two pieces of one net is a notch. The wires that close it must be free.
        for (int net = 1; net <= signals; ++net) {
            std::vector<int> current = owned[net];
            for (int e : current) {
                for (const Neighbour& neighbour : near[e]) {
                    if ((neighbour.from == neighbour.to && !neighbour.upright && neighbour.filler < 0) || !bridges_own(neighbour, net)) continue;
                    for (int between : shapes_between(neighbour)) {
                        if (owns[net][between]) continue;
                        if (!free_for(between, net)) {
                            ++overused;
                            small_places.push_back((elements[between].box[0] + elements[between].box[2]) / 2);
                            continue;
                        }
                        occupy(net, between);
                        ++grown;
                    }
                }
            }
        }
    }
}

}  // namespace knitflop::router

