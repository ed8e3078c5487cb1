// Cell level: primitive order and flip, sharing across edges, routing and keep-apart

#include <algorithm>
#include <chrono>
#include <cstdlib>
#include <iostream>
#include <numeric>
#include <set>
#include <tuple>

#include "chain.hpp"
#include "grid.hpp"

namespace knitflop {

namespace {

// One side of a primitive as its neighbour sees it
struct Side {
    bool present[2];
    bool edge[2];
    std::string net[2];
    Length width[2];
    Length extent[2];
};

Side side_of(const PrimitiveSolution& primitive, bool flipped, bool right) {
    Side side;
    bool use_right = right != flipped;
    for (int pmos = 0; pmos < 2; ++pmos) {
        side.present[pmos] = primitive.has_row[pmos];
        side.edge[pmos] = use_right ? primitive.edge_right[pmos] : primitive.edge_left[pmos];
        side.net[pmos] = use_right ? primitive.net_right[pmos] : primitive.net_left[pmos];
        side.width[pmos] = use_right ? primitive.width_right[pmos] : primitive.width_left[pmos];
        side.extent[pmos] = use_right ? primitive.extent_right[pmos] : primitive.extent_left[pmos];
    }
    return side;
}

// Least distance from the left primitive's last gate to the right one's first, without sharing
Length junction_gap(const Rules& rules, const Row& row, const Side& left, const Side& right) {
    Length gap = row.pitch_contacted;
    for (int pmos = 0; pmos < 2; ++pmos)
        if (left.present[pmos] && right.present[pmos])
            gap = std::max(gap, left.extent[pmos] + rules.activ_space + right.extent[pmos]);
    return gap;
}

// Both rows share one diffusion column across the junction; widths may differ, since the Activ
// steps between them
bool junction_shares(const Side& left, const Side& right) {
    for (int pmos = 0; pmos < 2; ++pmos) {
        if (!left.present[pmos] || !right.present[pmos]) return false;
        if (!left.edge[pmos] || !right.edge[pmos] || left.net[pmos] != right.net[pmos]) return false;
    }
    return true;
}

// Distance between the edge gates of a shared junction: a contacted pitch, or the step pitch
// where a row changes width
Length junction_pitch(const Row& row, const Side& left, const Side& right) {
    Length pitch = row.pitch_contacted;
    for (int pmos = 0; pmos < 2; ++pmos)
        if (left.width[pmos] != right.width[pmos]) pitch = std::max(pitch, row.pitch_step);
    return pitch;
}

// Room from the cell edge to the outer gate: half the diffusion space, and the pSD enclosure of
// pmos diffusion where the template's pSD overhangs the edge by less than that enclosure
Length margin(const Rules& rules, const Template& row_template, const Side& side, bool right) {
    Length reach = 0;
    for (int pmos = 0; pmos < 2; ++pmos) {
        if (!side.present[pmos]) continue;
        Length room = rules.activ_space / 2;
        if (pmos)
            room = std::max(room, rules.psd_pactiv_enclosure - (right ? row_template.psd_right : row_template.psd_left));
        reach = std::max(reach, side.extent[pmos] + room);
    }
    return reach;
}

}  // namespace

CellSolution solve_cell(const Problem& problem, const Rules& rules, const Row& row, const Template& row_template,
                        Budget& budget, const std::vector<PrimitiveSolution>& primitives) {
    auto start_time = std::chrono::steady_clock::now();
    std::size_t size = primitives.size();
    if (row.pad_clear_x > row.pitch_contacted)
        fail(bad_input, "rule table: gate contacts of neighbouring primitives would need track rules");

    // Collect the pins of every primitive in its own frame
    std::vector<Pin> local_pins;
    std::vector<int> owner;
    for (std::size_t i = 0; i < size; ++i)
        for (const Pin& pin : primitives[i].pins) {
            local_pins.push_back(pin);
            owner.push_back(static_cast<int>(i));
        }

    // Price each junction: one contacted pitch where both rows share diffusion, else the break
    std::vector<std::vector<std::array<Length, 4>>> gap(size, std::vector<std::array<Length, 4>>(size));
    std::vector<std::vector<std::array<bool, 4>>> joins(size, std::vector<std::array<bool, 4>>(size));
    std::vector<std::array<Length, 2>> left_margin(size), right_margin(size);
    for (std::size_t i = 0; i < size; ++i) {
        for (int flip = 0; flip < 2; ++flip) {
            left_margin[i][flip] = margin(rules, row_template, side_of(primitives[i], flip, false), false);
            right_margin[i][flip] = margin(rules, row_template, side_of(primitives[i], flip, true), true);
        }
        for (std::size_t j = 0; j < size; ++j) {
            if (i == j) continue;
            for (int pair = 0; pair < 4; ++pair) {
                Side left_side = side_of(primitives[i], pair / 2, true);
                Side right_side = side_of(primitives[j], pair % 2, false);
                joins[i][j][pair] = junction_shares(left_side, right_side);
                gap[i][j][pair] = joins[i][j][pair] ? junction_pitch(row, left_side, right_side)
                                                    : junction_gap(rules, row, left_side, right_side);
            }
        }
    }

    // Nets that cross the junction after each set of primitives, and nets that pass over each
    // primitive: those with pins on both sides. A net passes a primitive only on the tracks its
    // straps and gate contacts leave, and where its nmos and pmos diffusions join, only the tracks
    // of one layer are left, so the chain first keeps the most passed primitive as light as it can,
    // then the passing length, then the width, then the crossing length.
    if (size > 20) fail(bad_input, "cell " + problem.cell + ": more than 20 primitives");
    ChainInput chain;
    chain.size = size;
    chain.gap.assign(size, std::vector<std::array<ChainLength, 4>>(size));
    chain.joins = joins;
    for (std::size_t i = 0; i < size; ++i) {
        chain.width.push_back(primitives[i].width);
        chain.left_margin.push_back(left_margin[i]);
        chain.right_margin.push_back(right_margin[i]);
        for (std::size_t j = 0; j < size; ++j) chain.gap[i][j] = gap[i][j];
    }
    std::map<std::string, std::size_t> net_mask;
    for (std::size_t pin = 0; pin < local_pins.size(); ++pin)
        if (local_pins[pin].kind != PinKind::supply) net_mask[local_pins[pin].net] |= std::size_t(1) << owner[pin];
    std::size_t full = (std::size_t(1) << size) - 1;
    chain.crossing.assign(std::size_t(1) << size, 0);
    chain.passing.assign((std::size_t(1) << size) * size, 0);
    for (std::size_t mask = 0; mask < chain.crossing.size(); ++mask)
        for (auto& [net, used] : net_mask) {
            if (!(used & mask)) continue;
            if (used & ~mask) ++chain.crossing[mask];
            for (std::size_t j = 0; j < size; ++j)
                if (!(mask >> j & 1) && (used & full & ~(mask | std::size_t(1) << j))) ++chain.passing[mask * size + j];
        }

    // Sort the diffusions of keep-apart nets into kinds of one net, row and width
    std::map<std::tuple<std::string, bool, Length>, int> kind_of;
    std::vector<std::tuple<std::string, bool, Length>> kinds;
    std::set<std::string> kept_nets;
    for (const KeepApart& keep : problem.keep_apart) {
        kept_nets.insert(keep.first);
        kept_nets.insert(keep.second);
    }
    for (std::size_t pin = 0; pin < local_pins.size(); ++pin) {
        const Pin& here = local_pins[pin];
        if (here.kind == PinKind::gate || here.kind == PinKind::supply || !kept_nets.count(here.net)) continue;
        auto key = std::make_tuple(here.net, here.pmos, here.width);
        if (!kind_of.count(key)) {
            kind_of[key] = static_cast<int>(kinds.size());
            kinds.push_back(key);
        }
        chain.pins.push_back({owner[pin], here.x, kind_of[key]});
    }
    std::vector<std::vector<ChainLength>> reach(kinds.size(), std::vector<ChainLength>(kinds.size(), 0));
    for (const KeepApart& keep : problem.keep_apart)
        for (std::size_t one = 0; one < kinds.size(); ++one)
            for (std::size_t two = 0; two < kinds.size(); ++two) {
                auto& [first_net, first_pmos, first_width] = kinds[one];
                auto& [second_net, second_pmos, second_width] = kinds[two];
                if (first_net != keep.first || second_net != keep.second) continue;
                Length distance = keep_apart_reach(row, rules, keep, first_pmos, first_width, second_pmos, second_width);
                reach[one][two] = std::max(reach[one][two], distance);
                reach[two][one] = std::max(reach[two][one], distance);
            }

    // Merge kinds that need the same reach from every other kind, so the chain tracks fewer distances
    std::vector<int> merged(kinds.size(), -1);
    std::vector<std::size_t> first_of;
    for (std::size_t one = 0; one < kinds.size(); ++one) {
        for (std::size_t index = 0; index < first_of.size() && merged[one] < 0; ++index)
            if (reach[one] == reach[first_of[index]]) merged[one] = static_cast<int>(index);
        if (merged[one] < 0) {
            merged[one] = static_cast<int>(first_of.size());
            first_of.push_back(one);
        }
    }
    chain.reach.assign(first_of.size(), std::vector<ChainLength>(first_of.size(), 0));
    for (std::size_t one = 0; one < first_of.size(); ++one)
        for (std::size_t two = 0; two < first_of.size(); ++two) chain.reach[one][two] = reach[first_of[one]][first_of[two]];
    for (ChainPin& pin : chain.pins) pin.kind = merged[pin.kind];

    // Find the best chain over every order and flip
    ChainResult chained;
    auto chain_start = std::chrono::steady_clock::now();
    try {
        chained = best_chain(chain);
    } catch (const std::invalid_argument& error) {
        fail(bad_input, "cell " + problem.cell + ": " + error.what());
    } catch (const std::length_error& error) {
        fail(limit_reached, "cell " + problem.cell + ": " + error.what());
    }
    double chain_seconds = std::chrono::duration<double>(std::chrono::steady_clock::now() - chain_start).count();
    if (!chained.found) fail(unsatisfiable, "cell " + problem.cell + ": no chain of primitives keeps the sensitive pairs apart");
    std::int64_t site = row_template.site_width;
    std::int64_t high = (chained.width + site - 1) / site;
    std::int64_t least = chained.shares;
    if (problem.max_sites > 0 && high > problem.max_sites)
        fail(unsatisfiable, "cell " + problem.cell + ": the placement needs " + std::to_string(high) + " sites, more than " +
                                std::to_string(problem.max_sites));

    // Read the chain back and place the origins
    CellSolution solution;
    solution.flipped = chained.flipped;
    std::vector<std::size_t> sequence = chained.sequence;
    std::vector<Length> base_origin = chained.origin;
    std::vector<bool> joined(size, false);  // shares diffusion with the primitive before it
    for (std::size_t k = 1; k < size; ++k) {
        std::size_t left = sequence[k - 1], i = sequence[k];
        joined[i] = joins[left][i][solution.flipped[left] * 2 + solution.flipped[i]];
    }
    Length best_width = chained.width;

    if (std::getenv("KNITFLOP_DEBUG")) {
        std::cerr << "placement:";
        for (std::size_t i : sequence) std::cerr << " " << problem.primitives[i].name << (solution.flipped[i] ? "(f)" : "") << "@" << base_origin[i];
        std::cerr << "\n";
        std::map<std::string, std::pair<Length, Length>> span;
        for (std::size_t pin = 0; pin < local_pins.size(); ++pin) {
            if (local_pins[pin].kind == PinKind::supply) continue;
            int i = owner[pin];
            Length x = solution.flipped[i] ? base_origin[i] + primitives[i].width - local_pins[pin].x : base_origin[i] + local_pins[pin].x;
            auto found = span.find(local_pins[pin].net);
            if (found == span.end()) span[local_pins[pin].net] = {x, x};
            else found->second = {std::min(found->second.first, x), std::max(found->second.second, x)};
        }
        for (Length x = 0; x < best_width; x += 480) {
            int count = 0;
            std::string which;
            for (auto& [net, range] : span) if (range.first <= x && range.second >= x) { ++count; which += " " + net; }
            std::cerr << "  density at " << x << ": " << count << which << "\n";
        }
    }

    // Check the keep-apart pairs of primitives that do not touch
    for (const KeepApart& keep : problem.keep_apart) {
        for (std::size_t one = 0; one < local_pins.size(); ++one) {
            for (std::size_t two = 0; two < local_pins.size(); ++two) {
                const Pin& a = local_pins[one];
                const Pin& b = local_pins[two];
                if (a.net != keep.first || b.net != keep.second || a.kind == PinKind::gate || b.kind == PinKind::gate) continue;
                int i = owner[one], j = owner[two];
                if (i == j) continue;
                Length xa = solution.flipped[i] ? base_origin[i] + primitives[i].width - a.x : base_origin[i] + a.x;
                Length xb = solution.flipped[j] ? base_origin[j] + primitives[j].width - b.x : base_origin[j] + b.x;
                Length reach = keep_apart_reach(row, rules, keep, a.pmos, a.width, b.pmos, b.width);
                if (std::abs(xa - xb) < reach)
                    fail(unsatisfiable, "cell " + problem.cell + ": " + keep.first + " and " + keep.second +
                                            " stand closer than their keep-apart distance across a primitive");
            }
        }
    }
    solution.stats = {{"level", "cell"}, {"name", problem.cell}, {"variables", 0}, {"assertions", 0},
                      {"rlimit_used", 0}, {"seconds", 0.0}, {"checks", json::array()},
                      {"method", "dynamic programming over primitive sets and keep-apart reach"},
                      {"states", chained.states}};
    solution.stats["placement_sites"] = high;
    solution.stats["most_passing_nets"] = chained.crowd;
    solution.stats["passing_length_nm"] = chained.passing_length;
    solution.stats["crossing_length_nm"] = chained.length;
    solution.stats["chain_seconds"] = chain_seconds;
    solution.stats["passing_length_proved"] = true;
    solution.stats["placement_width_proved_for_passing_length"] = true;

    // Place the primitives with the sites opened at each break, and route. Break k stands before
    // the k-th primitive of the chain; break 0 is the left edge and break size the right edge, where
    // a pin finds room when no break between primitives is near.
    std::vector<int> opened(size + 1, 0);
    auto origins = [&]() {
        Length extra = 0;
        std::vector<Length> moved(size);
        for (std::size_t k = 0; k < size; ++k) {
            std::size_t i = sequence[k];
            extra += opened[k] * row_template.site_width;
            moved[i] = base_origin[i] + extra;
        }
        return moved;
    };
    auto opened_sites = [&]() { return std::accumulate(opened.begin(), opened.end(), 0); };
    auto can_open = [&](std::size_t k) { return k == 0 || k == size || !joined[sequence[k]]; };

    // Failed attempts by their opened sites, with the places of their conflicts. The router is
    // deterministic, so an attempt at sites that failed before fails again, and the closing tries
    // that come back to a break after a round of failures skip the routing.
    std::map<std::vector<int>, std::vector<Length>> failed;
    auto attempt = [&](const std::string& label, std::vector<Length>& crowded) {
        if (std::getenv("KNITFLOP_DEBUG")) {
            std::cerr << "attempt " << label << " opened";
            for (int count : opened) std::cerr << " " << count;
            std::cerr << "\n";
        }

        // Skip sites that failed before
        auto known = failed.find(opened);
        if (known != failed.end()) {
            crowded.insert(crowded.end(), known->second.begin(), known->second.end());
            std::cout << "  routing  " << problem.cell << ": " << label << " at " << high + opened_sites()
                      << " sites failed before at the same sites\n";
            return false;
        }
        std::vector<Length> moved = origins();
        Length width = (high + opened_sites()) * row_template.site_width;
        auto placed_x = [&](std::size_t i, Length x) {
            return solution.flipped[i] ? moved[i] + primitives[i].width - x : moved[i] + x;
        };
        std::vector<Box> diffusion;
        for (std::size_t i = 0; i < size; ++i)
            for (const PlacedDevice& placed : primitives[i].placed) {
                const Device& device = problem.devices[placed.device];
                Length x = placed_x(i, placed.x);
                Length y0 = device.pmos ? row.pmos_top - device.width : row.nmos_bottom;
                diffusion.push_back({x - row.activ_end, y0, x + row.activ_end, y0 + device.width});
            }
        std::vector<Pin> pins;
        for (std::size_t pin = 0; pin < local_pins.size(); ++pin) {
            pins.push_back(local_pins[pin]);
            pins.back().x = placed_x(owner[pin], local_pins[pin].x);
        }

        // Keep one pin of each diffusion column shared at a junction, the narrower one, since its
        // contacts and strap are the ones drawn
        std::map<std::tuple<bool, Length, std::string>, std::size_t> column_pin;
        std::vector<bool> drop(pins.size(), false);
        for (std::size_t pin = 0; pin < pins.size(); ++pin) {
            if (pins[pin].kind == PinKind::gate) continue;
            auto key = std::make_tuple(pins[pin].pmos, pins[pin].x, pins[pin].net);
            auto found = column_pin.find(key);
            if (found == column_pin.end()) {
                column_pin[key] = pin;
            } else if (pins[pin].width < pins[found->second].width) {
                drop[found->second] = true;
                found->second = pin;
            } else {
                drop[pin] = true;
            }
        }
        std::vector<Pin> kept;
        for (std::size_t pin = 0; pin < pins.size(); ++pin)
            if (!drop[pin]) kept.push_back(pins[pin]);
        pins = kept;
        GridRoute route;
        try {
            route = route_grid(problem, rules, row, row_template, budget, pins, diffusion, width,
                               problem.cell + " " + label + " at " + std::to_string(high + opened_sites()) + " sites",
                               &crowded);
        } catch (const EngineError& error) {
            if (error.code != unsatisfiable) throw;
            std::cout << "  routing  " << problem.cell << ": " << error.what() << "\n";
            failed[opened] = crowded;
            return false;
        }
        solution.origin = moved;
        solution.width = width;
        solution.pins = pins;
        solution.route = route;
        return true;
    };

    // Widen where routing fails, for a counted number of rounds. Each shape left in conflict votes
    // for the break nearest to it, and each round opens by one site every break with at least a
    // quarter of the most votes, so early rounds, whose conflicts are many and spread, open only
    // the worst breaks.
    const int rounds = 48;
    const int share = 4;
    int round = 0;
    bool routed = false;
    for (; round < rounds && !routed; ++round) {
        std::vector<Length> crowded;
        routed = attempt("round " + std::to_string(round), crowded);
        if (routed) break;
        std::map<std::size_t, int> votes;
        std::vector<Length> moved = origins();
        Length width = (high + opened_sites()) * row_template.site_width;
        for (Length x : crowded) {
            std::size_t nearest = size + 1;
            Length best = -1;
            for (std::size_t k = 0; k <= size; ++k) {
                if (!can_open(k)) continue;
                Length junction = k == 0 ? 0 : k == size ? width
                                  : (moved[sequence[k - 1]] + primitives[sequence[k - 1]].width + moved[sequence[k]]) / 2;
                Length distance_to = std::abs(junction - x);
                if (best < 0 || distance_to < best) { best = distance_to; nearest = k; }
            }
            if (nearest <= size) ++votes[nearest];
        }
        int most = 0;
        for (auto [k, count] : votes) most = std::max(most, count);
        for (auto [k, count] : votes)
            if (count * share >= most) ++opened[k];

        // Open every break once the votes have had half the rounds, because the conflicts that
        // outlast them sit inside primitives where no break is near
        if (round + 1 >= rounds / 2)
            for (std::size_t k = 0; k <= size; ++k)
                if (can_open(k)) ++opened[k];
    }
    if (!routed)
        fail(unsatisfiable, "routing " + problem.cell + ": no routing after " + std::to_string(rounds) + " rounds of widening");
    solution.stats["routing_rounds"] = round + 1;

    // Close opened sites again for a counted number of tries, the most opened break first. A
    // break that cannot close waits until every other break has failed too, and is then tried
    // again once some break has closed since, because a routing attempt that fails at one width
    // may pass after a neighbour has closed.
    const int tries = 24;
    int closed = 0, closed_since = 0;
    std::set<std::size_t> kept;
    for (int number = 0; number < tries; ++number) {
        std::size_t most = size + 1;
        for (std::size_t k = 0; k <= size; ++k)
            if (opened[k] > 0 && !kept.count(k) && (most > size || opened[k] > opened[most])) most = k;
        if (most > size && closed_since > 0) {
            kept.clear();
            closed_since = 0;
            --number;
            continue;
        }
        if (most > size) break;
        --opened[most];
        std::vector<Length> crowded;
        if (attempt("closing " + std::to_string(number), crowded)) {
            ++closed;
            ++closed_since;
            continue;
        }
        ++opened[most];
        kept.insert(most);
    }
    solution.stats["closing_tries"] = tries;
    solution.stats["sites_closed"] = closed;
    solution.stats["spread_sites"] = opened_sites();
    int inner = 0;
    for (const PrimitiveSolution& primitive : primitives) inner += primitive.breaks;
    solution.breaks = inner + static_cast<int>(size) - 1 - static_cast<int>(least);
    solution.stats["seconds"] = std::chrono::duration<double>(std::chrono::steady_clock::now() - start_time).count();
    solution.stats["sites"] = solution.width / row_template.site_width;
    solution.stats["breaks"] = solution.breaks;
    // Shared junctions are the chain's last key, so the break count is least only among the chains
    // that tie on every earlier key
    solution.stats["breaks_least_among_tied_chains"] = true;
    return solution;
}

}  // namespace knitflop
