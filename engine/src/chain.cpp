// Exact chaining of primitives under keep-apart distances

#include "chain.hpp"

#include <algorithm>
#include <set>
#include <stdexcept>
#include <string>

namespace knitflop {

namespace {

struct Entry {
    ChainLength end;  // last gate centre of the chain so far
    int crowd, shares;
    ChainLength length;  // crossing nets times the distance between primitive centres, summed
    ChainLength passing_length;  // nets passing over each primitive times its width, summed
    std::int64_t previous;
    std::uint32_t last, flip;
    std::size_t slack;  // offset of its distances in the layer's pool
};

// Kept states at most, a count, so that a chain too large for memory stops as a limit reached
const std::size_t state_limit = 40000000;

int count_bits(std::size_t mask) { return __builtin_popcountll(static_cast<unsigned long long>(mask)); }

}  // namespace

// The chain of least passing length whose crowd stays within a limit
ChainResult chain_within(const ChainInput& input, int limit) {
    const std::size_t size = input.size;
    if (size == 0 || size > 20) throw std::invalid_argument("a chain takes 1 to 20 primitives");
    const std::size_t kinds = input.reach.size();
    if (kinds > 64) throw std::invalid_argument("a chain takes at most 64 pin kinds");
    if (input.crossing.size() != (std::size_t(1) << size)) throw std::invalid_argument("crossing counts do not cover every set");
    if (!input.passing.empty() && input.passing.size() != (std::size_t(1) << size) * size)
        throw std::invalid_argument("passing counts do not cover every set and primitive");

    // Index the pins and the kinds that need distance from each other
    std::vector<std::vector<const ChainPin*>> pins_of(size);
    for (const ChainPin& pin : input.pins) {
        if (pin.primitive < 0 || static_cast<std::size_t>(pin.primitive) >= size || pin.kind < 0 ||
            static_cast<std::size_t>(pin.kind) >= kinds)
            throw std::invalid_argument("a keep-apart pin names no primitive or kind");
        pins_of[pin.primitive].push_back(&pin);
    }
    std::vector<std::uint64_t> partners(kinds, 0), wanted(size, 0);
    ChainLength longest = 0;
    for (std::size_t one = 0; one < kinds; ++one)
        for (std::size_t two = 0; two < kinds; ++two)
            if (input.reach[one][two] > 0) {
                partners[one] |= std::uint64_t(1) << two;
                longest = std::max(longest, input.reach[one][two]);
            }
    for (std::size_t i = 0; i < size; ++i)
        for (const ChainPin* pin : pins_of[i]) wanted[i] |= partners[pin->kind];

    // Cap every distance where no reach can fail any more
    ChainLength lowest = 0;
    for (std::size_t i = 0; i < size; ++i) {
        ChainLength least_gap = -1;
        for (std::size_t j = 0; j < size; ++j)
            if (i != j)
                for (ChainLength gap : input.gap[j][i]) least_gap = least_gap < 0 ? gap : std::min(least_gap, gap);
        for (const ChainPin* pin : pins_of[i])
            for (ChainLength local : {pin->x, input.width[i] - pin->x})
                lowest = std::min(lowest, std::max<ChainLength>(least_gap, 0) + local);
    }
    const ChainLength cap = longest - lowest;
    auto local_x = [&](std::size_t i, int flip, const ChainPin* pin) { return flip ? input.width[i] - pin->x : pin->x; };

    // Slots of (set, last, flip), each holding the states no other state of it dominates
    auto slot_of = [&](std::size_t mask, std::size_t last, int flip) { return (mask * size + last) * 2 + flip; };
    std::vector<std::vector<std::uint32_t>> slots((std::size_t(1) << size) * size * 2);
    std::vector<Entry> entries;
    std::vector<std::vector<ChainLength>> pools(size + 1);
    // The crowd is held as a limit, not compared, so it takes no part in dominance
    auto dominates = [&](const Entry& one, const Entry& two, const std::vector<ChainLength>& pool_one,
                         const std::vector<ChainLength>& pool_two) {
        if (one.passing_length > two.passing_length || one.length > two.length || one.end > two.end ||
            one.shares < two.shares)
            return false;
        for (std::size_t kind = 0; kind < kinds; ++kind)
            if (pool_one[one.slack + kind] < pool_two[two.slack + kind]) return false;
        return true;
    };
    auto insert = [&](std::size_t slot, Entry entry, const std::vector<ChainLength>& distances, int layer) {
        std::vector<ChainLength>& pool = pools[layer];
        std::vector<std::uint32_t>& kept = slots[slot];
        Entry probe = entry;
        probe.slack = 0;
        for (std::uint32_t index : kept)
            if (dominates(entries[index], probe, pool, distances)) return;
        kept.erase(std::remove_if(kept.begin(), kept.end(),
                                  [&](std::uint32_t index) { return dominates(probe, entries[index], distances, pool); }),
                   kept.end());
        entry.slack = pool.size();
        pool.insert(pool.end(), distances.begin(), distances.end());
        if (entries.size() >= state_limit) throw std::length_error("the chain needs more than " + std::to_string(state_limit) + " states");
        kept.push_back(static_cast<std::uint32_t>(entries.size()));
        entries.push_back(entry);
    };

    // Start a chain with each primitive in each flip
    std::vector<ChainLength> distances(kinds);
    std::size_t full = (std::size_t(1) << size) - 1;
    auto still_wanted = [&](std::size_t mask) {
        std::uint64_t found = 0;
        for (std::size_t j = 0; j < size; ++j)
            if (!(mask & (std::size_t(1) << j))) found |= wanted[j];
        return found;
    };
    for (std::size_t i = 0; i < size; ++i) {
        std::size_t mask = std::size_t(1) << i;
        std::uint64_t needed = still_wanted(mask);
        for (int flip = 0; flip < 2; ++flip) {
            std::fill(distances.begin(), distances.end(), cap);
            for (const ChainPin* pin : pins_of[i])
                if (needed >> pin->kind & 1)
                    distances[pin->kind] = std::min(distances[pin->kind], input.width[i] - local_x(i, flip, pin));
            int passing = input.passing.empty() ? 0 : input.passing[i];
            if (passing > limit) continue;
            Entry entry{input.left_margin[i][flip] + input.width[i], passing, 0, 0, ChainLength(passing) * input.width[i], -1,
                        static_cast<std::uint32_t>(i), static_cast<std::uint32_t>(flip), 0};
            insert(slot_of(mask, i, flip), entry, distances, 1);
        }
    }

    // Grow the chains one primitive at a time, layer by layer of set size
    std::vector<std::vector<std::size_t>> layers(size + 1);
    for (std::size_t mask = 1; mask <= full; ++mask) layers[count_bits(mask)].push_back(mask);
    for (std::size_t layer = 1; layer < size; ++layer) {
        for (std::size_t mask : layers[layer]) {
            std::uint64_t needed_cache = 0;
            for (std::size_t last = 0; last < size; ++last) {
                if (!(mask & (std::size_t(1) << last))) continue;
                for (int flip = 0; flip < 2; ++flip) {
                    std::vector<std::uint32_t> kept = slots[slot_of(mask, last, flip)];
                    for (std::uint32_t index : kept) {
                        const Entry here = entries[index];
                        const ChainLength* slack = pools[layer].data() + here.slack;
                        for (std::size_t j = 0; j < size; ++j) {
                            if (mask & (std::size_t(1) << j)) continue;
                            std::size_t grown = mask | (std::size_t(1) << j);
                            needed_cache = still_wanted(grown);
                            for (int next_flip = 0; next_flip < 2; ++next_flip) {
                                int pair = flip * 2 + next_flip;
                                ChainLength gap = input.gap[last][j][pair];

                                // Hold every reach to the diffusions placed so far, stretching the
                                // junction where a reach is short. A shared junction cannot stretch.
                                ChainLength stretch = 0;
                                for (const ChainPin* pin : pins_of[j]) {
                                    ChainLength ahead = gap + local_x(j, next_flip, pin);
                                    std::uint64_t others = partners[pin->kind];
                                    for (std::size_t kind = 0; others; ++kind, others >>= 1)
                                        if (others & 1)
                                            stretch = std::max(stretch, input.reach[kind][pin->kind] - slack[kind] - ahead);
                                }
                                bool joined = input.joins[last][j][pair];
                                if (stretch > 0 && joined) continue;
                                gap += stretch;

                                // Move the distances to the new right end
                                ChainLength step = gap + input.width[j];
                                for (std::size_t kind = 0; kind < kinds; ++kind)
                                    distances[kind] = (needed_cache >> kind & 1) ? std::min(cap, slack[kind] + step) : cap;
                                for (const ChainPin* pin : pins_of[j])
                                    if (needed_cache >> pin->kind & 1)
                                        distances[pin->kind] =
                                            std::min(distances[pin->kind], input.width[j] - local_x(j, next_flip, pin));
                                // Nets crossing the junction run from the last centre to the new one
                                ChainLength centres = (input.width[last] + input.width[j]) / 2 + gap;
                                int passing = input.passing.empty() ? 0 : input.passing[mask * size + j];
                                if (passing > limit) continue;
                                Entry entry{here.end + step, std::max(here.crowd, passing), here.shares + (joined ? 1 : 0),
                                            here.length + input.crossing[mask] * centres,
                                            here.passing_length + ChainLength(passing) * input.width[j], index,
                                            static_cast<std::uint32_t>(j), static_cast<std::uint32_t>(next_flip), 0};
                                insert(slot_of(grown, j, next_flip), entry, distances, static_cast<int>(layer) + 1);
                            }
                        }
                    }
                }
            }
        }

        // Free what no later layer reads
        std::vector<ChainLength>().swap(pools[layer]);
        for (std::size_t mask : layers[layer])
            for (std::size_t last = 0; last < size; ++last)
                for (int flip = 0; flip < 2; ++flip) std::vector<std::uint32_t>().swap(slots[slot_of(mask, last, flip)]);
    }

    // Take the best full chain
    ChainResult result;
    std::int64_t best = -1;
    ChainLength best_width = 0;
    for (std::size_t last = 0; last < size; ++last)
        for (int flip = 0; flip < 2; ++flip)
            for (std::uint32_t index : slots[slot_of(full, last, flip)]) {
                const Entry& entry = entries[index];
                ChainLength width = entry.end + input.right_margin[last][flip];
                bool better = best < 0;
                if (!better) {
                    const Entry& held = entries[best];
                    if (entry.passing_length != held.passing_length) better = entry.passing_length < held.passing_length;
                    else if (width != best_width) better = width < best_width;
                    else if (entry.length != held.length) better = entry.length < held.length;
                    else better = entry.shares > held.shares;
                }
                if (better) {
                    best = index;
                    best_width = width;
                }
            }
    result.states = entries.size();
    if (best < 0) return result;

    // Read the chain back
    result.found = true;
    result.width = best_width;
    result.crowd = entries[best].crowd;
    result.length = entries[best].length;
    result.passing_length = entries[best].passing_length;
    result.shares = entries[best].shares;
    result.flipped.assign(size, false);
    result.origin.assign(size, 0);
    for (std::int64_t at = best; at >= 0; at = entries[at].previous) {
        const Entry& entry = entries[at];
        result.sequence.push_back(entry.last);
        result.flipped[entry.last] = entry.flip;
        result.origin[entry.last] = entry.end - input.width[entry.last];
    }
    std::reverse(result.sequence.begin(), result.sequence.end());
    return result;
}

ChainResult best_chain(const ChainInput& input) {
    // Raise the crowd limit through every count a primitive can see, so each programme keeps only
    // the states within it; the first limit that holds a chain is the least crowd
    std::set<int> limits = {0};
    for (int count : input.passing) limits.insert(count);
    ChainResult result;
    std::size_t states = 0;
    for (int limit : limits) {
        result = chain_within(input, limit);
        states += result.states;
        if (result.found) break;  // every chain found holds exactly this crowd
    }
    result.states = states;
    return result;
}

}  // namespace knitflop
