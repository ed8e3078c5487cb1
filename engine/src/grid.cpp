// Grid routing of a placed cell on Metal1 and Metal2

#include "router.hpp"

namespace knitflop {

GridRoute route_grid(const Problem& problem, const Rules& rules, const Row& row, const Template& row_template,
                     Budget& budget, const std::vector<Pin>& pins, const std::vector<Box>& diffusion, Length width,
                     const std::string& name, std::vector<Length>* crowded) {
    router::Router router(problem, rules, row, row_template, budget, pins, diffusion, width, name, crowded);

    // Lay out the grid
    router.number_nets();
    router.collect_columns();
    router.build_elements();
    router.link_neighbours();
    router.classify_near();
    router.tabulate_usable();

    // Find the terminals and choose the gate contacts
    router.gather_gates();
    router.find_poly_clashes();
    router.plan_nets();
    router.plan_pin_access();
    router.choose_contacts();

    // Negotiate, then repair what is left
    router.start_negotiation();
    router.start_pieces();
    router.start_search();
    router.negotiate();
    router.repair();

    // Finish the small pieces and read the wires
    router.finish_pieces();
    router.report_conflicts();
    return router.read_route();
}

}  // namespace knitflop
