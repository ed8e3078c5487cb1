// Grid router state shared by its steps

#pragma once

#include <chrono>
#include <cstdint>
#include <map>
#include <set>
#include <string>
#include <tuple>
#include <utility>
#include <vector>

#include "grid.hpp"

namespace knitflop::router {

enum class Kind { node, cap, horizontal, vertical, via, base, patch };

// Layers of the grid: Metal1, Metal2 and the Via1 cuts between them
enum Layer { metal1 = 1, metal2 = 2, cut = 3 };

// A shape of the grid; its allowed nets and neighbours are filled in after it is made
struct Element {
    Element(Kind kind, int column, int track, int upper, const Box& box)
        : kind(kind), column(column), track(track), upper(upper), box(box) {}

    Kind kind;
    int column, track, upper;
    Box box;
    int layer = metal1;
    int fixed = -1;  // net of a fixed element
    std::vector<int> allowed;
    std::vector<int> neighbours;
};

// Classify every pair of shapes closer than the space rule
//   touching: they merge, so one net may own both
//   bridged: one net may own both once the horizontal wires between them on one track are
//   filled, or for Metal2 shapes of one column, the vertical wire between two levels
//   hard: never both used, whatever their nets
enum class Near { touching, bridged, hard };
struct Neighbour {
    int other;
    Near kind;
    int band, from, to, layer;
    bool upright = false;  // joined by the vertical Metal2 wire from level band to the next
    int filler = -1;       // joined by this Metal1 patch
};

// Gate contacts: pins of one gate line share a contact; each choice is a place and a track
struct Choice {
    int step, track, node, cap;
};
struct Gate {
    std::vector<int> pins;
    int net;
    Length x;
    std::vector<Choice> choices;
    std::vector<bool> pmos;
};

// Terminals of each net: diffusion nodes, gates, and for ports a pin run
struct NetPlan {
    std::vector<int> diffusion;  // nodes
    std::vector<int> gate_list;
    bool port = false;
    std::vector<std::vector<int>> runs;  // elements of each candidate pin run
    std::vector<std::vector<int>> keep;  // Metal2 shapes each run keeps clear
    std::vector<std::pair<Length, Length>> access;  // aligned stretch of via centres of each run
};

// Keep a copy of the routing of a list of nets, and lay such a copy back
struct Saved {
    std::vector<int> nets;
    std::vector<std::vector<int>> owned;
    std::vector<std::vector<int>> chosen;
    std::vector<int> run;
};

double distance(const Box& one, const Box& two);
bool overlaps_x(const Box& box, Length low, Length high);

// One routing attempt of a placed cell, whose steps route_grid runs in turn
struct Router {
    Router(const Problem& problem, const Rules& rules, const Row& row, const Template& row_template, Budget& budget,
           const std::vector<Pin>& pins, const std::vector<Box>& diffusion, Length width, const std::string& name,
           std::vector<Length>* crowded);

    // Inputs
    const Problem& problem;
    const Rules& rules;
    const Row& row;
    const Template& row_template;
    Budget& budget;
    const std::vector<Pin>& pins;
    const std::vector<Box>& diffusion;
    const Length width;
    const std::string& name;
    std::vector<Length>* crowded;

    std::chrono::steady_clock::time_point start_time;
    const Length half, cap, strap, shift;
    const Length half2, cap2;  // Metal2 half width and landing reach
    const bool debug;

    // Routing grid, in routing_grid.cpp
    void number_nets();
    void collect_columns();
    std::vector<int> allowed_at(const Box& box) const;
    int add(Element element);
    void build_elements();
    void link(int one, int two);
    void link_layer(const std::vector<std::vector<int>>& across, const std::vector<std::vector<int>>& up,
                    const std::vector<std::vector<int>>& nodes, int columns, int rows);
    void link_neighbours();
    std::pair<int, int> columns_of(const Element& element) const;
    int band_of(int layer, Length y0, Length y1) const;
    int wire_at(int layer, int column, int band) const;
    int patch_between(int one, int two) const;
    void classify_near();
    void tabulate_usable();
    bool usable(int e, int net) const { return net <= signals && open_to[static_cast<std::size_t>(net) * shape_count + e] != 0; }

    std::vector<std::string> names;
    std::map<std::string, int> net_index;
    int signals = 0;
    std::vector<Length> xs;
    std::map<Length, int> column_of;
    int tracks_low = 0, tracks_high = 0, track_count = 0, column_count = 0;
    std::vector<std::pair<Length, Length>> reach;
    std::vector<Element> elements;
    std::vector<std::vector<int>> node, caps, horizontal, vertical;
    std::vector<Length> site_x;
    std::vector<int> site_column;
    std::vector<Length> m2_y;
    int site_count = 0, m2_count = 0;
    std::vector<std::vector<int>> m2node, m2horizontal, m2vertical, m2cap, m2upright, via;
    std::vector<std::vector<int>> upright1, patch;
    std::vector<int> base_of;
    std::vector<std::vector<Neighbour>> near;
    int pairs = 0;
    std::vector<std::vector<int>> hard_near;
    // A flat copy of the near lists, each shape with a mark for the hard ones, for the loops that
    // count users
    struct Close {
        int other;
        bool hard;
    };
    std::vector<std::size_t> close_first;
    std::vector<Close> close;
    std::vector<std::set<int>> closed;
    std::vector<int> fixed_net;
    std::size_t shape_count = 0;
    std::vector<char> open_to;  // the shapes of one net together, since a search reads one net's

    // Gate contacts, net terminals and pin runs, in terminals.cpp
    void gather_gates();
    void find_poly_clashes();
    void plan_nets();
    void plan_pin_access();
    void choose_contacts();

    std::vector<int> gate_of;
    std::vector<Gate> gates;
    std::map<std::pair<int, int>, std::vector<std::pair<int, int>>> poly_clash;  // (gate, choice) -> (gate, choice)
    json contact_stats;
    std::vector<int> preferred;  // the contact z3 chose; the router may leave it at a price
    std::vector<NetPlan> plans;
    Length pitch = 0, lattice = 0;

    // Prices, ownership and the negotiation, in negotiation.cpp
    void start_negotiation();
    double base_cost(int e) const { return base_price[e]; }
    int own_share(int net, int e) const { return own_users[static_cast<std::size_t>(net) * shape_count + e]; }
    int crowd(int e, int net) const { return near_users[e] - own_share(net, e) + kept_clear[e]; }
    void count_use(int net, int e, int step);
    double price_with(int e, int net, int extra) const {
        return (base_cost(e) + history[e]) * (1.0 + pressure * (crowd(e, net) + extra));
    }
    double price(int e, int net) const { return price_with(e, net, 0); }
    double choice_price(int gate, int index, int net) const;
    bool clash_free(int gate, int index) const;
    std::vector<int> open_choices(int gate, int net) const;
    void occupy(int net, int e);
    void release(int net);
    bool bridges_own(const Neighbour& neighbour, int net) const;
    std::vector<int> shapes_between(const Neighbour& neighbour) const;
    // A used shape is in conflict when shared, or near a user of another net or across a hard pair
    bool in_conflict(int e) const { return users[e].size() > 1 || (users[e].size() == 1 && crowd(e, users[e].front()) > 0); }
    Saved save_nets(const std::vector<int>& nets) const;
    void restore_nets(const Saved& saved);
    void print_conflict(const char* label, int e) const;
    int patience_now() const { return best_overused > far_conflicts ? far_patience : patience; }
    void negotiate();

    std::vector<double> base_price;
    std::vector<std::vector<int>> users;
    std::vector<double> history;
    std::map<std::pair<int, int>, double> choice_history;
    std::vector<int> chosen;
    std::vector<std::vector<int>> owned;
    std::vector<std::vector<char>> owns;  // marks of owned
    std::vector<int> run_of;
    double pressure = 0.5;
    static constexpr int iterations = 200;
    // Count, for every shape, the users of it and of the shapes near it, and for each net its own
    // share of that count, so a price needs no walk over the near shapes. The crowd of a shape for
    // a net is then its users of other nets and the users near it of other nets, or of any net
    // across a hard pair.
    std::vector<int> near_users, own_users;
    std::vector<int> kept_clear;  // chosen pins whose access area holds the shape
    std::vector<int> net_order;
    int iteration = 0, overused = -1, best_overused = -1, best_round = 0;
    Saved best_routing;
    static constexpr int patience = 40;
    // An attempt whose fewest conflicts stay above this count does not route, so it stops sooner.
    // Its conflicts still guide the widening.
    static constexpr int far_conflicts = 320, far_patience = 15;

    // Small pieces, in pieces.cpp
    static double union_area(const std::vector<Box>& boxes);
    bool free_for(int e, int net) const { return usable(e, net) && crowd(e, net) == kept_clear[e]; }
    void start_pieces();
    void list_touching();
    std::vector<Length> grow_pieces(int net, bool priced);
    void finish_pieces();

    std::vector<std::vector<int>> fixed_of;
    std::vector<int> piece_of;
    std::vector<std::size_t> touch_first;
    std::vector<int> touch;  // the shapes each shape touches, in the order of its near list
    int grown = 0, grown_in_rounds = 0;
    std::vector<Length> small_places;

    // Path search of one net, in path_search.cpp
    void start_search();
    void list_bridges();
    void fill_bridges(int net);
    void walk_path(int from);
    int path_clashes(int shape) const;
    double bound(int e) const;
    bool route_net(int net);

    std::vector<double> path_cost;
    std::vector<int> path_from;
    std::vector<int> landing_of, landing1_of;  // landings of each via reached
    std::vector<int> searched;
    std::vector<char> aimed;  // marks the targets of the search
    static constexpr int path_reach = 4;
    std::vector<char> in_tree;
    std::vector<int> tree;
    std::vector<Length> centre_x0, centre_x1, centre_y0, centre_y1;
    double climb = 0;
    std::vector<std::pair<Length, Length>> goals;
    std::vector<int> walked;  // the shapes of the last steps of the path to the shape expanded
    // Marks of the shapes walked and of each shape's hard list, one of 64 bits for each shape
    // number, spread by a multiplicative hash since near shapes have near numbers: a shape whose
    // mark misses the hard list's marks is not in it
    std::vector<std::uint64_t> walked_marks;
    std::uint64_t walked_union = 0;
    std::vector<std::uint64_t> hard_marks;
    static std::uint64_t mark_of(int shape) { return std::uint64_t{1} << ((static_cast<std::uint32_t>(shape) * 2654435761u) >> 26); }
    // The links of the grid and the via marks, flat
    std::vector<std::size_t> graph_first;
    std::vector<int> graph;
    std::vector<char> is_via;
    // The search queue, kept between searches: a heap of four branches, least bound first, then
    // least price so far, then least shape. No two entries are equal, since a shape enters again
    // only at a lower price, so any heap takes them out in one order.
    struct Entry {
        double least, so_far;
        int shape;
    };
    // Order the queue by bound, then price so far, then shape
    static bool sooner(const Entry& one, const Entry& two) {
        return std::tie(one.least, one.so_far, one.shape) < std::tie(two.least, two.so_far, two.shape);
    }
    std::vector<Entry> queue;
    void sift_up(std::size_t at);
    void sift_down(std::size_t at);
    void push(const Entry& entry);
    Entry pop();
    // The bridged near shapes of every shape, in the order of its near list, with the shapes that
    // fill each gap
    struct Bridge {
        int other;
        std::size_t first, last;  // range of the filling shapes
    };
    std::vector<std::size_t> bridge_first;
    std::vector<Bridge> bridges;
    std::vector<int> bridge_shapes;

    // Repair of the last conflicts, in repair.cpp
    int conflicts_now(std::vector<char>& net_bad) const;
    void repair();

    int repaired = 0, repair_pass = 0, regrouped = 0;

    // Conflicts for the widening, or the wires, in route_result.cpp
    void report_conflicts() const;
    GridRoute read_route() const;
};

}  // namespace knitflop::router
