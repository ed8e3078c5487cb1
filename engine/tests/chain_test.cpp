// Tests of the exact primitive chain

#include <algorithm>
#include <cstdlib>
#include <iostream>
#include <numeric>
#include <random>
#include <stdexcept>
#include <string>
#include <tuple>

#include "../src/chain.hpp"

using namespace knitflop;

namespace {

int failures = 0;

void expect(bool condition, const std::string& what) {
    std::cout << (condition ? "  pass " : "  FAIL ") << what << "\n";
    if (!condition) ++failures;
}

// A chain input with uniform gaps, no sharing and no crossing nets
ChainInput plain(const std::vector<ChainLength>& widths, ChainLength gap, ChainLength margin) {
    ChainInput input;
    input.size = widths.size();
    input.width = widths;
    input.left_margin.assign(widths.size(), {margin, margin});
    input.right_margin.assign(widths.size(), {margin, margin});
    input.gap.assign(widths.size(), std::vector<std::array<ChainLength, 4>>(widths.size(), {gap, gap, gap, gap}));
    input.joins.assign(widths.size(), std::vector<std::array<bool, 4>>(widths.size(), {false, false, false, false}));
    input.crossing.assign(std::size_t(1) << widths.size(), 0);
    return input;
}

// Place a sequence and return its width, or -1 where a reach is broken
struct Scored {
    bool legal;
    int crowd, shares;
    ChainLength width;
    ChainLength length;
    ChainLength passing_length;
};

Scored score(const ChainInput& input, const std::vector<std::size_t>& order, const std::vector<int>& flips) {
    std::vector<ChainLength> origin(input.size);
    std::vector<bool> placed(input.size, false);
    auto pin_x = [&](const ChainPin& pin) {
        return origin[pin.primitive] + (flips[pin.primitive] ? input.width[pin.primitive] - pin.x : pin.x);
    };
    ChainLength at = input.left_margin[order[0]][flips[order[0]]];
    int crowd = 0, shares = 0;
    ChainLength length = 0, passing_length = 0;
    std::size_t mask = 0;
    for (std::size_t k = 0; k < order.size(); ++k) {
        std::size_t i = order[k];
        if (k > 0) {
            std::size_t left = order[k - 1];
            int pair = flips[left] * 2 + flips[i];
            ChainLength gap = input.gap[left][i][pair];

            // Stretch the junction until every reach to the placed primitives holds
            origin[i] = at + input.width[left] + gap;
            ChainLength stretch = 0;
            for (const ChainPin& one : input.pins)
                for (const ChainPin& two : input.pins)
                    if (static_cast<std::size_t>(one.primitive) == i && two.primitive != one.primitive && placed[two.primitive])
                        stretch = std::max(stretch, input.reach[two.kind][one.kind] - (pin_x(one) - pin_x(two)));
            if (stretch > 0 && input.joins[left][i][pair]) return {false, 0, 0, 0, 0, 0};
            gap += stretch;
            length += input.crossing[mask] * ((input.width[left] + input.width[i]) / 2 + gap);
            at += input.width[left] + gap;
            shares += input.joins[left][i][pair] ? 1 : 0;
        }
        origin[i] = at;
        if (!input.passing.empty()) {
            crowd = std::max(crowd, input.passing[mask * input.size + i]);
            passing_length += input.passing[mask * input.size + i] * input.width[i];
        }
        mask |= std::size_t(1) << i;
        placed[i] = true;
    }
    ChainLength width = at + input.width[order.back()] + input.right_margin[order.back()][flips[order.back()]];
    for (const ChainPin& one : input.pins)
        for (const ChainPin& two : input.pins) {
            if (one.primitive == two.primitive) continue;
            if (std::llabs(pin_x(one) - pin_x(two)) < input.reach[one.kind][two.kind]) return {false, 0, 0, 0, 0, 0};
        }
    return {true, crowd, shares, width, length, passing_length};
}

// Best chain by trying every order and flip
Scored brute_force(const ChainInput& input) {
    std::vector<std::size_t> order(input.size);
    std::iota(order.begin(), order.end(), 0);
    Scored best{false, 0, 0, 0, 0, 0};
    do {
        for (std::size_t flips_mask = 0; flips_mask < (std::size_t(1) << input.size); ++flips_mask) {
            std::vector<int> flips(input.size);
            for (std::size_t i = 0; i < input.size; ++i) flips[i] = flips_mask >> i & 1;
            Scored here = score(input, order, flips);
            if (!here.legal) continue;
            auto key = [](const Scored& scored) {
                return std::make_tuple(scored.crowd, scored.passing_length, scored.width, scored.length, -scored.shares);
            };
            bool better = !best.legal || key(here) < key(best);
            if (better) best = here;
        }
    } while (std::next_permutation(order.begin(), order.end()));
    return best;
}

Scored replay(const ChainInput& input, const ChainResult& result) {
    std::vector<int> flips(input.size);
    for (std::size_t i = 0; i < input.size; ++i) flips[i] = result.flipped[i];
    return score(input, result.sequence, flips);
}

// The four-primitive case of the review: P and Q 5 um apart, X 4.6 um and Y 0.6 um wide. Y and Q
// share diffusion in that order and the margins keep P at the left end and Q at the right, so the
// least width is P X Y Q, and of the prefixes P X Y and X P Y of equal width only the first leaves
// Q room.
ChainInput review_case(const std::vector<char>& listing) {
    std::vector<ChainLength> widths;
    for (char name : listing) widths.push_back(name == 'X' ? 4600 : name == 'Y' ? 600 : 0);
    ChainInput input = plain(widths, 510, 300);
    input.reach = {{0, 5000}, {5000, 0}};
    std::size_t y = 0, q = 0;
    for (std::size_t i = 0; i < listing.size(); ++i) {
        if (listing[i] == 'P') {
            input.pins.push_back({static_cast<int>(i), 0, 0});
            input.right_margin[i] = {2000, 2000};
        }
        if (listing[i] == 'Q') {
            input.pins.push_back({static_cast<int>(i), 0, 1});
            input.left_margin[i] = {2000, 2000};
        }
        if (listing[i] == 'Y') y = i;
        if (listing[i] == 'Q') q = i;
    }
    input.gap[y][q] = {200, 200, 200, 200};
    input.joins[y][q] = {true, true, true, true};
    return input;
}

}  // namespace

int main() {
    // Hold the review case in every listing order
    std::cout << "chain_test: the four-primitive case, P and Q 5 um apart\n";
    std::vector<char> listing = {'P', 'Q', 'X', 'Y'};
    do {
        ChainInput input = review_case(listing);
        ChainResult result = best_chain(input);
        Scored placed = result.found ? replay(input, result) : Scored{false, 0, 0, 0, 0, 0};
        std::size_t p = std::find(listing.begin(), listing.end(), 'P') - listing.begin();
        std::size_t q = std::find(listing.begin(), listing.end(), 'Q') - listing.begin();
        ChainLength apart = result.found ? std::llabs(result.origin[p] - result.origin[q]) : 0;
        expect(result.found && placed.legal && result.width == 7020 && apart >= 5000 && result.sequence.front() == p,
               std::string("listing ") + std::string(listing.begin(), listing.end()) + ": width " +
                   std::to_string(result.width) + ", P to Q " + std::to_string(apart));
    } while (std::next_permutation(listing.begin(), listing.end()));

    // Take a reach at the placed distance, and stretch the junction by one grid for one grid more
    std::cout << "chain_test: a reach at and just past the distance\n";
    for (ChainLength reach : {510, 515}) {
        ChainInput input = plain({0, 0}, 510, 300);
        input.reach = {{0, reach}, {reach, 0}};
        input.pins = {{0, 0, 0}, {1, 0, 1}};
        ChainResult result = best_chain(input);
        ChainLength apart = result.found ? std::llabs(result.origin[0] - result.origin[1]) : 0;
        expect(result.found && apart == reach && result.width == 600 + reach,
               "reach " + std::to_string(reach) + ": apart " + std::to_string(apart) + ", width " +
                   std::to_string(result.width));
    }

    // Never stretch a shared junction: the only chain that fits shares no diffusion
    std::cout << "chain_test: a shared junction that a reach would stretch\n";
    {
        ChainInput input = plain({0, 0}, 510, 300);
        input.reach = {{0, 515}, {515, 0}};
        input.pins = {{0, 0, 0}, {1, 0, 1}};
        input.joins[0][1] = input.joins[1][0] = {true, true, true, true};
        ChainResult result = best_chain(input);
        expect(!result.found, std::string("shared junction ") + (result.found ? "stretched" : "refused"));
        input.joins[0][1] = {false, true, true, true};
        result = best_chain(input);
        expect(result.found && result.shares == 0 && result.width == 1115,
               "unshared flip found, width " + std::to_string(result.width));
    }

    // Prefer the lighter crowd, then the narrower chain, in both listing orders
    std::cout << "chain_test: crowd before width\n";
    for (int swap = 0; swap < 2; ++swap) {
        ChainInput input = plain({1000, 1000, 1000}, 510, 300);
        std::size_t heavy = swap ? 2 : 0;
        input.passing.assign(input.crossing.size() * 3, 1);
        for (std::size_t mask = 0; mask < input.crossing.size(); ++mask)
            if (mask != 0 && (mask | (std::size_t(1) << heavy)) != 7) input.passing[mask * 3 + heavy] = 5;
        input.gap[1][heavy] = {100, 100, 100, 100};
        ChainResult result = best_chain(input);
        Scored best = brute_force(input);
        bool at_end = result.found && (result.sequence.front() == heavy || result.sequence.back() == heavy);
        expect(at_end && result.crowd == 1 && result.crowd == best.crowd && result.width == best.width,
               "heavy primitive " + std::to_string(heavy) + ": crowd " + std::to_string(result.crowd) + " width " +
                   std::to_string(result.width) + ", brute force " + std::to_string(best.crowd) + " " +
                   std::to_string(best.width));
    }

    // Prefer the shorter passing length to the narrower chain, and the narrower chain where the
    // passing lengths tie, in both listing orders. Every primitive between the ends carries one
    // passing net, so the middle one sets the passing length; the wide primitive placed in the
    // middle gives the narrower chain.
    std::cout << "chain_test: passing length before width\n";
    for (int tied = 0; tied < 2; ++tied)
        for (int swap = 0; swap < 2; ++swap) {
            std::size_t wide = swap ? 2 : 0;
            ChainInput input = plain({1000, 1000, 1000}, 900, 300);
            input.width[wide] = tied ? 1000 : 2000;
            input.passing.assign(input.crossing.size() * 3, 0);
            for (std::size_t mask = 1; mask < input.crossing.size(); ++mask)
                for (std::size_t j = 0; j < 3; ++j)
                    if (!(mask >> j & 1) && (mask | (std::size_t(1) << j)) != 7) input.passing[mask * 3 + j] = 1;
            for (std::size_t other = 0; other < 3; ++other)
                if (other != wide) input.gap[wide][other] = input.gap[other][wide] = {100, 100, 100, 100};
            ChainResult result = best_chain(input);
            Scored best = brute_force(input);
            bool middle = result.found && result.sequence[1] == wide;
            ChainLength width = tied ? 3800 : 5600;
            expect(middle == static_cast<bool>(tied) && result.passing_length == 1000 &&
                       result.passing_length == best.passing_length && result.width == width && result.width == best.width,
                   std::string(tied ? "tied" : "longer") + " passing length, wide primitive " + std::to_string(wide) +
                       ": passing length " + std::to_string(result.passing_length) + " width " +
                       std::to_string(result.width) + ", brute force " + std::to_string(best.passing_length) + " " +
                       std::to_string(best.width));
        }

    // Prefer the narrower chain to the shorter crossing length, and the shorter length where the
    // widths tie, in both listing orders: one net joins two primitives
    std::cout << "chain_test: width before crossing length\n";
    for (int wider = 0; wider < 2; ++wider)
        for (int swap = 0; swap < 2; ++swap) {
            std::size_t first = swap ? 1 : 0, second = swap ? 2 : 1;
            ChainInput input = plain({1000, 1000, 1000}, 510, 300);
            if (wider) input.gap[first][second] = input.gap[second][first] = {900, 900, 900, 900};
            for (std::size_t mask = 0; mask < input.crossing.size(); ++mask)
                input.crossing[mask] = ((mask >> first & 1) != (mask >> second & 1)) ? 1 : 0;
            ChainResult result = best_chain(input);
            Scored best = brute_force(input);
            std::size_t at_first = std::find(result.sequence.begin(), result.sequence.end(), first) - result.sequence.begin();
            std::size_t at_second = std::find(result.sequence.begin(), result.sequence.end(), second) - result.sequence.begin();
            bool adjacent = result.found && (at_first + 1 == at_second || at_second + 1 == at_first);
            ChainLength length = wider ? 3020 : 1510;
            expect(adjacent != static_cast<bool>(wider) && result.length == length && result.length == best.length &&
                       result.width == best.width,
                   std::string(wider ? "wider" : "equal") + " shared junction, pair " + std::to_string(first) + std::to_string(second) +
                       ": length " + std::to_string(result.length) + " width " + std::to_string(result.width) +
                       ", brute force " + std::to_string(best.length) + " " + std::to_string(best.width));
        }

    // Match an exhaustive search on random cases with a fixed seed
    std::cout << "chain_test: random cases against every order and flip\n";
    std::mt19937 random(20261220);
    int matched = 0, cases = 150;
    for (int number = 0; number < cases; ++number) {
        std::size_t size = 3 + random() % 4;
        std::vector<ChainLength> widths(size);
        for (ChainLength& width : widths) width = 5 * static_cast<ChainLength>(random() % 400);
        ChainInput input = plain(widths, 510, 300);
        for (std::size_t i = 0; i < size; ++i) {
            input.left_margin[i] = {5 * static_cast<ChainLength>(random() % 100), 5 * static_cast<ChainLength>(random() % 100)};
            input.right_margin[i] = {5 * static_cast<ChainLength>(random() % 100), 5 * static_cast<ChainLength>(random() % 100)};
            for (std::size_t j = 0; j < size; ++j)
                for (int pair = 0; pair < 4; ++pair) {
                    input.joins[i][j][pair] = random() % 3 == 0;
                    input.gap[i][j][pair] = input.joins[i][j][pair] ? 510 : 510 + 5 * static_cast<ChainLength>(random() % 100);
                }
        }
        for (int& crowd : input.crossing) crowd = random() % 4;
        input.passing.resize(input.crossing.size() * size);
        for (int& crowd : input.passing) crowd = random() % 3;
        std::size_t kinds = 2 + random() % 3;
        input.reach.assign(kinds, std::vector<ChainLength>(kinds, 0));
        for (std::size_t one = 0; one < kinds; ++one)
            for (std::size_t two = one + 1; two < kinds; ++two)
                if (random() % 2) input.reach[one][two] = input.reach[two][one] = 5 * static_cast<ChainLength>(random() % 600);
        for (std::size_t i = 0; i < size; ++i)
            for (int count = random() % 3; count > 0; --count)
                input.pins.push_back({static_cast<int>(i), 5 * static_cast<ChainLength>(random() % 100) - 100,
                                      static_cast<int>(random() % kinds)});
        ChainResult result = best_chain(input);
        Scored best = brute_force(input);
        bool same = result.found == best.legal;
        if (same && best.legal) {
            Scored placed = replay(input, result);
            same = placed.legal && placed.width == result.width && result.crowd == best.crowd &&
                   result.passing_length == best.passing_length && placed.passing_length == result.passing_length &&
                   result.length == best.length && placed.length == result.length && result.width == best.width &&
                   result.shares == best.shares;
        }
        if (same) ++matched;
        else
            std::cout << "  case " << number << ": chain " << result.found << " " << result.crowd << " " << result.width
                      << " " << result.shares << ", brute force " << best.legal << " " << best.crowd << " " << best.width
                      << " " << best.shares << "\n";
    }
    expect(matched == cases, std::to_string(matched) + " of " + std::to_string(cases) + " random cases match");

    // Refuse garbled inputs
    std::cout << "chain_test: garbled inputs\n";
    ChainInput garbled = plain({0, 0}, 510, 300);
    garbled.crossing.pop_back();
    bool refused = false;
    try {
        best_chain(garbled);
    } catch (const std::invalid_argument&) {
        refused = true;
    }
    expect(refused, "crossing counts that miss a set");
    garbled = plain({0, 0}, 510, 300);
    garbled.reach = {{0}};
    garbled.pins = {{2, 0, 0}};
    refused = false;
    try {
        best_chain(garbled);
    } catch (const std::invalid_argument&) {
        refused = true;
    }
    expect(refused, "a pin of a primitive that does not exist");
    garbled = plain({0, 0}, 510, 300);
    garbled.passing.assign(3, 0);
    refused = false;
    try {
        best_chain(garbled);
    } catch (const std::invalid_argument&) {
        refused = true;
    }
    expect(refused, "passing counts that miss a primitive");

    std::cout << "chain_test: " << (failures ? "failed" : "passed") << "\n";
    return failures ? 1 : 0;
}
