// Grid routing of a placed cell on Metal1 tracks, Metal1 columns and Metal2 jumpers

#pragma once

#include "solver.hpp"

namespace knitflop {

// Route every signal net of the placed pins; fails with unsatisfiable when no routing exists
GridRoute route_grid(const Problem& problem, const Rules& rules, const Row& row, const Template& row_template,
                     Budget& budget, const std::vector<Pin>& pins, const std::vector<Box>& diffusion, Length width,
                     const std::string& name, std::vector<Length>* crowded = nullptr);

}  // namespace knitflop
