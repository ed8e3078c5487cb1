// Repair of the conflicts the negotiation leaves

#include <algorithm>
#include <iostream>

#include "router.hpp"

namespace knitflop::router {

// Count the conflicts and mark the nets in them
int Router::conflicts_now(std::vector<char>& net_bad) const {
    int count = 0;
    net_bad.assign(names.size(), 0);
    for (std::size_t e = 0; e < elements.size(); ++e) {
        if (users[e].empty() || !in_conflict(static_cast<int>(e))) continue;
        ++count;
        for (int user : users[e]) net_bad[user] = 1;
    }

    // Mark too the ports whose pin keeps clear a shape in use, since moving the pin may end the conflict
    for (int net = 1; net <= signals; ++net) {
        if (run_of[net] < 0) continue;
        for (int e : plans[net].keep[run_of[net]])
            if (!users[e].empty()) {
                net_bad[net] = 1;
                break;
            }
    }
    for (std::size_t g = 0; g < gates.size(); ++g) {
        auto found = poly_clash.find({static_cast<int>(g), chosen[g]});
        if (found == poly_clash.end()) continue;
        for (auto [other_gate, other_choice] : found->second)
            if (chosen[other_gate] == other_choice) {
                ++count;
                net_bad[gates[g].net] = 1;
            }
    }
    return count;
}

// Repair a few conflicts left by the negotiation, for a counted number of passes. Each pass
// routes each net in conflict again alone, with every shape in use priced far above any wire,
// then negotiates again among the nets near the conflicts for a counted number of rounds. A
// change is kept only where fewer conflicts are left.
void Router::repair() {
    const int repair_passes = 4, repair_limit = 80, repair_rounds = 40;
    const double repair_pressure = 1e4;
    const Length repair_window = 2 * row_template.site_width;
    if (overused > 0 && overused <= repair_limit) {
        std::vector<char> net_bad;
        double negotiated = pressure;
        pressure = 1e6;
        int before = conflicts_now(net_bad);
        for (repair_pass = 0; repair_pass < repair_passes && before > 0; ++repair_pass) {
            // Route each net in conflict again alone
            std::vector<char> bad = net_bad;
            for (int net : net_order) {
                if (!bad[net]) continue;
                Saved old = save_nets({net});
                release(net);
                bool done = route_net(net);
                std::vector<char> now_bad;
                int after = done ? conflicts_now(now_bad) : before;
                if (done && after < before) {
                    ++repaired;
                    before = after;
                    continue;
                }
                restore_nets(old);
            }
            before = conflicts_now(net_bad);
            if (before == 0) break;

            // Gather the nets in conflict and every net with a shape near a conflict
            std::vector<std::pair<Length, Length>> spots;
            for (std::size_t e = 0; e < elements.size(); ++e)
                if (!users[e].empty() && in_conflict(static_cast<int>(e))) spots.push_back({elements[e].box[0], elements[e].box[2]});
            for (std::size_t g = 0; g < gates.size(); ++g)
                if (net_bad[gates[g].net] && chosen[g] >= 0) spots.push_back({gates[g].x, gates[g].x});
            std::vector<char> in_group = net_bad;
            for (int net : net_order) {
                for (int e = 0; !in_group[net] && e < static_cast<int>(owned[net].size()); ++e) {
                    const Box& box = elements[owned[net][e]].box;
                    for (auto [spot_low, spot_high] : spots)
                        if (overlaps_x(box, spot_low - repair_window, spot_high + repair_window)) { in_group[net] = 1; break; }
                }
            }
            std::vector<int> group;
            for (int net : net_order)
                if (in_group[net]) group.push_back(net);

            // Negotiate again among the group alone, the other nets staying where they are, and
            // keep the round with the fewest conflicts
            Saved best = save_nets(group);
            int best_count = before;
            pressure = repair_pressure;
            for (int turn = 0; turn < repair_rounds && best_count > 0; ++turn) {
                bool done = true;
                for (int net : group) {
                    release(net);
                    done = done && route_net(net);
                }
                if (!done) break;
                std::vector<char> now_bad;
                int after = conflicts_now(now_bad);
                if (debug && (turn % 10 == 0 || after < best_count))
                    std::cerr << "repair group of " << group.size() << " nets, round " << turn << ": " << after << " conflicts\n";
                if (after < best_count) {
                    best_count = after;
                    best = save_nets(group);
                }
                for (std::size_t e = 0; e < elements.size(); ++e)
                    if (!users[e].empty() && in_conflict(static_cast<int>(e))) history[e] += base_cost(static_cast<int>(e));
                pressure *= 1.3;
            }
            pressure = 1e6;
            restore_nets(best);
            if (best_count < before) ++regrouped;
            else break;
            before = conflicts_now(net_bad);
        }
        pressure = negotiated;
        overused = conflicts_now(net_bad);
        if (debug)
            std::cerr << "repair: " << repaired << " nets and " << regrouped << " groups routed again in " << repair_pass
                      << " passes, " << overused << " conflicts left\n";
        for (std::size_t e = 0; debug && e < elements.size(); ++e) {
            if (users[e].empty() || !in_conflict(static_cast<int>(e))) continue;
            print_conflict("left", static_cast<int>(e));
        }
    }
}

}  // namespace knitflop::router
