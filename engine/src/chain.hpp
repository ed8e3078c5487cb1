// Exact chaining of primitives under keep-apart distances

#pragma once

#include <array>
#include <cstdint>
#include <vector>

namespace knitflop {

using ChainLength = std::int64_t;

// One diffusion of a keep-apart net, in its primitive's own frame
struct ChainPin {
    int primitive;
    ChainLength x;  // unflipped; flipped it stands at width - x
    int kind;       // pins of one kind share their reaches
};

struct ChainInput {
    std::size_t size = 0;
    std::vector<ChainLength> width;                              // first to last gate centre
    std::vector<std::array<ChainLength, 2>> left_margin, right_margin;  // per flip
    // Per left primitive, right primitive and pair (left flip * 2 + right flip)
    std::vector<std::vector<std::array<ChainLength, 4>>> gap;
    std::vector<std::vector<std::array<bool, 4>>> joins;
    std::vector<int> crossing;  // nets crossing the junction after each set of primitives
    // Nets passing over primitive j placed after set mask, at mask * size + j: pins on both sides
    // of it. Empty where none is counted.
    std::vector<int> passing;
    std::vector<ChainPin> pins;
    std::vector<std::vector<ChainLength>> reach;  // per pair of kinds; 0 where none is needed
};

struct ChainResult {
    bool found = false;
    std::vector<std::size_t> sequence;
    std::vector<bool> flipped;    // per primitive
    std::vector<ChainLength> origin;  // per primitive, of its first gate centre
    ChainLength width = 0;        // margins included, not rounded to sites
    int shares = 0;
    int crowd = 0;                // most nets passing over one primitive
    ChainLength length = 0;       // crossing nets times centre distance, summed over junctions
    ChainLength passing_length = 0;  // nets passing over each primitive times its width, summed
    std::size_t states = 0;       // kept states, for the statistics
};

// Fewest nets passing over one primitive first, because a net passes a primitive on the few tracks
// its straps and gate contacts leave. Then the least passing length (the nets passing over each
// primitive times its width, summed), because those tracks run out along the whole primitive and
// the router widens the cell wherever they do. Then least width, then the least crossing length
// (the nets crossing each junction times the distance between the centres of the primitives beside
// it, summed), then most shared junctions, over every order and flip. The width is thus least only
// among the chains of least passing length. On the reset flop such a chain places wider than the
// narrowest chain of least crowd but routes narrower. A junction stretches where a keep-apart
// reach needs more room, and a shared junction never stretches. A state of the programme keeps,
// besides the set placed, the last primitive and its flip, the distance from the chain's right end
// back to the rightmost diffusion of each pin kind, so two prefixes of equal width but different
// reach are both kept unless one is no worse in every respect.
ChainResult best_chain(const ChainInput& input);

}  // namespace knitflop
