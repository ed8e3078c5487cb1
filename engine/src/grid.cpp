// Grid routing of a placed cell on Metal1 and Metal2

#include <algorithm>
#include <chrono>
#include <cstdlib>
#include <cmath>
#include <functional>
#include <iostream>
#include <queue>
#include <tuple>

#include "grid.hpp"

namespace knitflop {

namespace {

enum class Kind { node, cap, horizontal, vertical, via, base, patch };

// Layers of the grid: Metal1, Metal2 and the Via1 cuts between them
enum Layer { metal1 = 1, metal2 = 2, cut = 3 };

struct Element {
    Kind kind;
    int column = -1, track = -1, upper = -1;
    Box box;
    int layer = metal1;
    int fixed = -1;  // net of a fixed element
    std::vector<int> allowed;
    std::vector<int> neighbours;
};

double distance(const Box& one, const Box& two) {
    double dx = std::max<double>(0, std::max(one[0] - two[2], two[0] - one[2]));
    double dy = std::max<double>(0, std::max(one[1] - two[3], two[1] - one[3]));
    return std::sqrt(dx * dx + dy * dy);
}

bool overlaps_x(const Box& box, Length low, Length high) { return box[2] >= low && box[0] <= high; }

}  // namespace

GridRoute route_grid(const Problem& problem, const Rules& rules, const Row& row, const Template& row_template,
                     Budget& budget, const std::vector<Pin>& pins, const std::vector<Box>& diffusion, Length width,
                     const std::string& name, std::vector<Length>* crowded) {
    (void)budget;
    auto start_time = std::chrono::steady_clock::now();
    const Length half = row.trunk_width / 2;
    const Length cap = rules.via1 / 2 + rules.via1_endcap;
    const Length strap = row.strap_width / 2;
    const Length shift = row.pad_shift;

    // Number the nets: signals from 1, supplies after them
    std::vector<std::string> names = {""};
    std::map<std::string, int> net_index;
    for (const Pin& pin : pins)
        if (pin.kind != PinKind::supply && !net_index.count(pin.net)) {
            net_index[pin.net] = static_cast<int>(names.size());
            names.push_back(pin.net);
        }
    int signals = static_cast<int>(names.size()) - 1;
    for (const std::string& supply : {problem.ground, problem.power}) {
        net_index[supply] = static_cast<int>(names.size());
        names.push_back(supply);
    }

    // Collect the columns: diffusions, gates, shifted contacts and sites
    Length low = rules.metal1_space / 2 + cap, high = width - low;
    std::set<Length> columns;
    for (const Pin& pin : pins) {
        if (pin.kind == PinKind::gate) {
            for (int step = -1; step <= 1; ++step) columns.insert(pin.x + step * shift);
        } else {
            columns.insert(pin.x);
        }
    }
    std::set<Length> sites;
    for (Length x = row_template.site_width / 2; x < width; x += row_template.site_width) {
        columns.insert(x);
        sites.insert(x);
    }
    std::vector<Length> xs;
    for (Length x : columns)
        if (x >= low && x <= high) xs.push_back(x);
    std::map<Length, int> column_of;
    for (std::size_t c = 0; c < xs.size(); ++c) column_of[xs[c]] = static_cast<int>(c);
    int tracks_low = row.track_low, tracks_high = row.track_high;
    int track_count = tracks_high - tracks_low + 1;
    int column_count = static_cast<int>(xs.size());

    // Reach of each net: its pins with some room around
    Length room = 2 * row_template.site_width;
    std::vector<std::pair<Length, Length>> reach(names.size(), {width, 0});
    for (const Pin& pin : pins) {
        int net = net_index[pin.net];
        reach[net].first = std::min(reach[net].first, pin.x - shift - room);
        reach[net].second = std::max(reach[net].second, pin.x + shift + room);
    }
    auto allowed_at = [&](const Box& box) {
        std::vector<int> found;
        for (int net = 1; net <= signals; ++net)
            if (overlaps_x(box, reach[net].first, reach[net].second)) found.push_back(net);
        return found;
    };

    // Build the grid elements
    std::vector<Element> elements;
    auto add = [&](Element element) {
        elements.push_back(element);
        return static_cast<int>(elements.size()) - 1;
    };
    std::vector<std::vector<int>> node(column_count, std::vector<int>(track_count, -1));
    std::vector<std::vector<int>> caps = node, horizontal = node, vertical = node;

    for (int c = 0; c < column_count; ++c) {
        for (int t = 0; t < track_count; ++t) {
            Length x = xs[c], y = row.track_y(tracks_low + t);
            Element element{Kind::node, c, t, -1, {x - half, y - half, x + half, y + half}};
            element.allowed = allowed_at(element.box);
            node[c][t] = add(element);
            Element wide{Kind::cap, c, t, -1, {x - cap, y - half, x + cap, y + half}};
            wide.allowed = element.allowed;
            caps[c][t] = add(wide);
        }
    }
    for (int c = 0; c + 1 < column_count; ++c) {
        for (int t = 0; t < track_count; ++t) {
            Length y = row.track_y(tracks_low + t);
            Element element{Kind::horizontal, c, t, -1, {xs[c], y - half, xs[c + 1], y + half}};
            element.allowed = allowed_at(element.box);
            horizontal[c][t] = add(element);
        }
    }
    for (int c = 0; c < column_count; ++c) {
        for (int t = 0; t + 1 < track_count; ++t) {
            Length y0 = row.track_y(tracks_low + t), y1 = row.track_y(tracks_low + t + 1);
            Element element{Kind::vertical, c, t, -1, {xs[c] - strap, y0, xs[c] + strap, y1}};
            element.allowed = allowed_at(element.box);
            vertical[c][t] = add(element);
        }
    }
    // Metal2 runs on the same track heights as Metal1, with Via1 down to Metal1 nodes
    const Length half2 = rules.metal2_width / 2;
    const Length cap2 = rules.via1 / 2 + rules.metal2_endcap;
    // Metal2 may stand at any grid column, so that a net can leave a crowded Metal1 channel right
    // over its own strap or gate contact
    std::vector<Length> site_x;
    std::vector<int> site_column;
    for (std::size_t c = 0; c < xs.size(); ++c)
        if (xs[c] - cap2 >= rules.metal2_space / 2 && xs[c] + cap2 <= width - rules.metal2_space / 2) {
            site_x.push_back(xs[c]);
            site_column.push_back(static_cast<int>(c));
        }
    std::vector<Length> m2_y;
    for (int t = 0; row.track_y(t) <= row_template.height; ++t) {
        Length y = row.track_y(t);
        if (y - half2 >= rules.metal2_space / 2 && y + half2 <= row_template.height - rules.metal2_space / 2) m2_y.push_back(y);
    }
    int site_count = static_cast<int>(site_x.size()), m2_count = static_cast<int>(m2_y.size());
    std::vector<std::vector<int>> m2node(site_count, std::vector<int>(m2_count, -1));
    std::vector<std::vector<int>> m2horizontal = m2node, m2vertical = m2node, m2cap = m2node, m2upright = m2node;
    std::vector<std::vector<int>> via(site_count, std::vector<int>(track_count, -1));
    for (int k = 0; k < site_count; ++k) {
        for (int u = 0; u < m2_count; ++u) {
            Element element{Kind::node, k, u, -1, {site_x[k] - half2, m2_y[u] - half2, site_x[k] + half2, m2_y[u] + half2}};
            element.layer = metal2;
            element.allowed = allowed_at(element.box);
            m2node[k][u] = add(element);
            Element wide{Kind::cap, k, u, -1, {site_x[k] - cap2, m2_y[u] - half2, site_x[k] + cap2, m2_y[u] + half2}};
            wide.layer = metal2;
            wide.allowed = element.allowed;
            m2cap[k][u] = add(wide);

            // Add an upright landing too: Metal2 may hold its Via1 endcaps above and below
            // instead, which leaves room for another net's landing one site away
            if (m2_y[u] - cap2 >= rules.metal2_space / 2 && m2_y[u] + cap2 <= row_template.height - rules.metal2_space / 2) {
                Element upright{Kind::cap, k, u, -1, {site_x[k] - half2, m2_y[u] - cap2, site_x[k] + half2, m2_y[u] + cap2}};
                upright.layer = metal2;
                upright.allowed = element.allowed;
                m2upright[k][u] = add(upright);
            }
            if (k + 1 < site_count) {
                Element wire{Kind::horizontal, k, u, -1, {site_x[k], m2_y[u] - half2, site_x[k + 1], m2_y[u] + half2}};
                wire.layer = metal2;
                wire.allowed = allowed_at(wire.box);
                m2horizontal[k][u] = add(wire);
            }
            if (u + 1 < m2_count) {
                Element wire{Kind::vertical, k, u, -1, {site_x[k] - half2, m2_y[u], site_x[k] + half2, m2_y[u + 1]}};
                wire.layer = metal2;
                wire.allowed = allowed_at(wire.box);
                m2vertical[k][u] = add(wire);
            }
        }
        for (int t = 0; t < track_count; ++t) {
            Length y = row.track_y(tracks_low + t);
            auto level = std::find(m2_y.begin(), m2_y.end(), y);
            if (level == m2_y.end()) continue;
            Element cut_element{Kind::via, k, t, static_cast<int>(level - m2_y.begin()),
                                {site_x[k] - rules.via1 / 2, y - rules.via1 / 2, site_x[k] + rules.via1 / 2, y + rules.via1 / 2}};
            cut_element.layer = cut;
            cut_element.allowed = allowed_at(cut_element.box);
            via[k][t] = add(cut_element);
        }
    }

    // Add an upright Metal1 landing at each via column, as for Metal2, where it keeps its space
    // from the rails
    std::vector<std::vector<int>> upright1(column_count, std::vector<int>(track_count, -1));
    {
        Length rail_space = std::max(rules.metal1_space, rules.metal1_wide_space);
        Length side = rules.via1 / 2 + rules.via1_enclosure;
        for (int k = 0; k < site_count; ++k) {
            int c = site_column[k];
            for (int t = 0; t < track_count; ++t) {
                if (via[k][t] < 0 || upright1[c][t] >= 0) continue;
                Length x = xs[c], y = row.track_y(tracks_low + t);
                if (y - cap < row_template.vss_rail_y1 + rail_space || y + cap > row_template.vdd_rail_y0 - rail_space) continue;
                Element upright{Kind::cap, c, t, -1, {x - std::max(side, half), y - cap, x + std::max(side, half), y + cap}};
                upright.allowed = elements[node[c][t]].allowed;
                upright1[c][t] = add(upright);
            }
        }
    }

    // Add a Metal1 patch, as wide as a landing, between two tracks of a column that holds an
    // upright landing. An upright landing stands closer than the space rule to a shape of its
    // column one track over, and the vertical wire between them is narrower, so joining them
    // with that wire would leave a notch. The patch fills the gap whole.
    std::vector<std::vector<int>> patch(column_count, std::vector<int>(track_count, -1));
    {
        Length side = std::max(rules.via1 / 2 + rules.via1_enclosure, half);
        for (int c = 0; c < column_count; ++c)
            for (int t = 0; t + 1 < track_count; ++t) {
                if (upright1[c][t] < 0 && upright1[c][t + 1] < 0) continue;
                Length y0 = row.track_y(tracks_low + t) + half, y1 = row.track_y(tracks_low + t + 1) - half;
                Element filler{Kind::patch, c, t, -1, {xs[c] - side, y0, xs[c] + side, y1}};
                filler.allowed = elements[node[c][t]].allowed;
                patch[c][t] = add(filler);
            }
    }

    // Fix the contact straps of diffusion pins
    std::vector<int> base_of(pins.size(), -1);
    for (std::size_t p = 0; p < pins.size(); ++p) {
        const Pin& pin = pins[p];
        if (pin.kind == PinKind::gate) continue;
        Element element{Kind::base, -1, -1, -1, {pin.x - strap, pin.strap_bottom, pin.x + strap, pin.strap_top}};
        element.fixed = net_index[pin.net];
        auto found = column_of.find(pin.x);
        if (found == column_of.end()) fail(unsatisfiable, "routing " + name + ": diffusion of " + pin.net + " lies off the grid");
        element.column = found->second;
        if (pin.kind != PinKind::supply) element.track = pin.pmos ? track_count - 1 : 0;
        base_of[p] = add(element);
    }

    // Link neighbours
    auto link = [&](int one, int two) {
        elements[one].neighbours.push_back(two);
        elements[two].neighbours.push_back(one);
    };
    for (int c = 0; c < column_count; ++c)
        for (int t = 0; t < track_count; ++t) {
            if (c + 1 < column_count) {
                link(horizontal[c][t], node[c][t]);
                link(horizontal[c][t], node[c + 1][t]);
            }
            if (t + 1 < track_count) {
                link(vertical[c][t], node[c][t]);
                link(vertical[c][t], node[c][t + 1]);
            }
        }
    for (int k = 0; k < site_count; ++k) {
        for (int u = 0; u < m2_count; ++u) {
            if (k + 1 < site_count) {
                link(m2horizontal[k][u], m2node[k][u]);
                link(m2horizontal[k][u], m2node[k + 1][u]);
            }
            if (u + 1 < m2_count) {
                link(m2vertical[k][u], m2node[k][u]);
                link(m2vertical[k][u], m2node[k][u + 1]);
            }
        }
        for (int t = 0; t < track_count; ++t) {
            if (via[k][t] < 0) continue;
            link(via[k][t], node[site_column[k]][t]);
            link(via[k][t], m2node[k][elements[via[k][t]].upper]);
        }
    }
    for (std::size_t p = 0; p < pins.size(); ++p)
        if (base_of[p] >= 0 && elements[base_of[p]].track >= 0)
            link(base_of[p], node[elements[base_of[p]].column][elements[base_of[p]].track]);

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
    std::vector<std::vector<Neighbour>> near(elements.size());
    auto columns_of = [&](const Element& element) {
        int last = element.kind == Kind::horizontal ? element.column + 1 : element.column;
        return std::make_pair(element.column, last);
    };
    auto band_of = [&](int layer, Length y0, Length y1) {
        if (layer == metal1) {
            for (int t = 0; t < track_count; ++t) {
                Length y = row.track_y(tracks_low + t);
                if (y0 >= y - half && y1 <= y + half) return t;
            }
        } else {
            for (int u = 0; u < m2_count; ++u)
                if (y0 >= m2_y[u] - half2 && y1 <= m2_y[u] + half2) return u;
        }
        return -1;
    };
    auto wire_at = [&](int layer, int column, int band) {
        return layer == metal1 ? horizontal[column][band] : m2horizontal[column][band];
    };
    std::vector<int> order(elements.size());
    for (std::size_t e = 0; e < elements.size(); ++e) order[e] = static_cast<int>(e);
    std::sort(order.begin(), order.end(), [&](int one, int two) { return elements[one].box[0] < elements[two].box[0]; });
    // Find the patch that joins an upright Metal1 landing to a shape one track over in its column
    auto patch_between = [&](int one, int two) {
        for (int turn = 0; turn < 2; ++turn) {
            int landing = turn == 0 ? one : two, other = turn == 0 ? two : one;
            const Element& mine = elements[landing];
            if (mine.layer != metal1 || mine.column < 0 || mine.track < 0 || upright1[mine.column][mine.track] != landing) continue;
            const Element& theirs = elements[other];
            int band = theirs.kind == Kind::cap && theirs.column >= 0 && theirs.track >= 0 && upright1[theirs.column][theirs.track] == other
                           ? (theirs.column == mine.column ? theirs.track : -1)
                           : band_of(metal1, theirs.box[1], theirs.box[3]);
            if (band != mine.track + 1 && band != mine.track - 1) continue;
            int filler = patch[mine.column][std::min(band, mine.track)];
            if (filler < 0) continue;
            const Box& box = elements[filler].box;
            if (theirs.box[2] > box[0] && theirs.box[0] < box[2]) return filler;
        }
        return -1;
    };
    int pairs = 0;
    Length widest = std::max({rules.metal1_space, rules.metal2_space, rules.via1_space});
    for (std::size_t i = 0; i < order.size(); ++i) {
        const Element& one = elements[order[i]];
        for (std::size_t j = i + 1; j < order.size(); ++j) {
            const Element& two = elements[order[j]];
            if (two.box[0] >= one.box[2] + widest) break;
            if (one.layer != two.layer) continue;

            // Two cuts closer than their space never stand together, whatever their nets, since
            // their landings of one net would merge and hide it
            if (one.layer == cut) {
                if (distance(one.box, two.box) < static_cast<double>(rules.via1_space)) {
                    near[order[i]].push_back({order[j], Near::hard, -1, -1, -1, cut});
                    near[order[j]].push_back({order[i], Near::hard, -1, -1, -1, cut});
                    ++pairs;
                }
                continue;
            }
            Length space = one.layer == metal2 ? rules.metal2_space : rules.metal1_space;
            double apart = distance(one.box, two.box);
            if (apart >= static_cast<double>(space)) continue;
            Neighbour link_one{order[j], Near::hard, -1, -1, -1, one.layer}, link_two{order[i], Near::hard, -1, -1, -1, one.layer};
            if (apart <= 0) {
                link_one.kind = link_two.kind = Near::touching;
            } else if (one.column >= 0 && two.column >= 0) {
                int band = band_of(one.layer, std::max(one.box[1], two.box[1]), std::min(one.box[3], two.box[3]));
                auto [first_low, first_high] = columns_of(one);
                auto [second_low, second_high] = columns_of(two);
                int from = -1, to = -1;
                if (first_high < second_low) { from = first_high; to = second_low; }
                if (second_high < first_low) { from = second_high; to = first_low; }
                if (band >= 0 && from >= 0) {
                    link_one = {order[j], Near::bridged, band, from, to, one.layer};
                    link_two = {order[i], Near::bridged, band, from, to, one.layer};
                }

                // One above the other in a column: the node between them joins them
                bool stacked = one.kind != Kind::horizontal && two.kind != Kind::horizontal && one.column == two.column;
                if (stacked) {
                    Length gap_low = std::min(one.box[3], two.box[3]), gap_high = std::max(one.box[1], two.box[1]);
                    int middle = band_of(one.layer, gap_low, gap_high);
                    if (middle >= 0) {
                        link_one = {order[j], Near::bridged, middle, one.column, one.column, one.layer};
                        link_two = {order[i], Near::bridged, middle, one.column, one.column, one.layer};
                    }
                }

                // Metal2 shapes of one column, one above the other between two levels: the
                // column's vertical wire joins them. Metal1 keeps such pairs apart, since its
                // vertical wire is narrower than a landing and would leave a notch beside it.
                if (link_one.kind == Near::hard && one.layer == metal2) {
                    auto [first_low, first_high] = columns_of(one);
                    auto [second_low, second_high] = columns_of(two);
                    int shared = -1;
                    for (int c : {first_low, first_high})
                        if (c == second_low || c == second_high) shared = c;
                    Length gap_low = std::min(one.box[3], two.box[3]), gap_high = std::max(one.box[1], two.box[1]);
                    int level = -1;
                    for (int u = 0; u + 1 < m2_count; ++u)
                        if (gap_low < gap_high && m2_y[u] <= gap_low && gap_high <= m2_y[u + 1]) level = u;
                    if (shared >= 0 && level >= 0) {
                        link_one = {order[j], Near::bridged, level, shared, shared, one.layer, true};
                        link_two = {order[i], Near::bridged, level, shared, shared, one.layer, true};
                    }
                }
            }
            if (link_one.kind == Near::hard && one.layer == metal1) {
                int filler = patch_between(order[i], order[j]);
                if (filler >= 0) {
                    link_one = {order[j], Near::bridged, -1, -1, -1, metal1, false, filler};
                    link_two = {order[i], Near::bridged, -1, -1, -1, metal1, false, filler};
                }
            }
            near[order[i]].push_back(link_one);
            near[order[j]].push_back(link_two);
            ++pairs;
        }
    }

    // List for every shape the shapes it may never stand beside, whatever their nets
    std::vector<std::vector<int>> hard_near(elements.size());
    for (std::size_t e = 0; e < elements.size(); ++e)
        for (const Neighbour& neighbour : near[e])
            if (neighbour.kind == Near::hard) hard_near[e].push_back(neighbour.other);

    // Shapes beside another net's fixed strap are closed to every other net
    std::vector<std::set<int>> closed(elements.size());
    std::vector<int> fixed_net(elements.size(), 0);
    for (std::size_t e = 0; e < elements.size(); ++e) {
        if (elements[e].fixed < 0) continue;
        fixed_net[e] = elements[e].fixed;
        for (const Neighbour& neighbour : near[e]) {
            for (int net = 1; net <= signals; ++net) {
                bool same = net == elements[e].fixed;
                if (!same || neighbour.kind == Near::hard) closed[neighbour.other].insert(net);
            }
        }
    }
    // Tabulate which net may use each shape
    const std::size_t stride = static_cast<std::size_t>(signals) + 1;
    std::vector<char> open_to(elements.size() * stride, 0);
    for (std::size_t e = 0; e < elements.size(); ++e) {
        const Element& element = elements[e];
        if (element.fixed >= 0 || element.kind == Kind::base) continue;
        for (int net : element.allowed)
            if (!closed[e].count(net)) open_to[e * stride + net] = 1;
    }
    auto usable = [&](int e, int net) { return net <= signals && open_to[static_cast<std::size_t>(e) * stride + net] != 0; };

    // Gate contacts: pins of one gate line share a contact; each choice is a place and a track
    std::vector<int> gate_tracks;
    for (int t = tracks_low; t <= tracks_high; ++t) gate_tracks.push_back(t - tracks_low);
    struct Choice {
        int step, track, node, cap;
    };
    std::vector<int> gate_of(pins.size(), -1);
    struct Gate {
        std::vector<int> pins;
        int net;
        Length x;
        std::vector<Choice> choices;
        std::vector<bool> pmos;
    };
    std::vector<Gate> gates;
    for (std::size_t p = 0; p < pins.size(); ++p) {
        if (pins[p].kind != PinKind::gate) continue;
        int found = -1;
        for (std::size_t g = 0; g < gates.size(); ++g)
            if (gates[g].x == pins[p].x && names[gates[g].net] == pins[p].net) found = static_cast<int>(g);
        if (found < 0) {
            Gate gate{{}, net_index[pins[p].net], pins[p].x, {}, {}};
            for (int step = -1; step <= 1; ++step) {
                Length pad_x = pins[p].x + step * shift;
                auto column = column_of.find(pad_x);
                if (column == column_of.end()) continue;
                for (int t : gate_tracks) {
                    // The contact and its poly keep their distance from every diffusion
                    Length y = row.track_y(tracks_low + t);
                    Box poly_box{pad_x - row.pad / 2, y - row.pad / 2, pad_x + row.pad / 2, y + row.pad / 2};
                    Box contact_box{pad_x - rules.contact / 2, y - rules.contact / 2, pad_x + rules.contact / 2, y + rules.contact / 2};
                    bool clear = true;
                    for (const Box& activ : diffusion)
                        clear = clear && distance(poly_box, activ) >= static_cast<double>(rules.gate_to_activ) &&
                                distance(contact_box, activ) >= static_cast<double>(rules.contact_poly_to_activ);
                    if (clear) gate.choices.push_back({step, t, node[column->second][t], caps[column->second][t]});
                }
            }
            if (gate.choices.empty()) fail(unsatisfiable, "routing " + name + ": gate of " + pins[p].net + " has no contact place");
            gates.push_back(gate);
            found = static_cast<int>(gates.size()) - 1;
        }
        gates[found].pins.push_back(static_cast<int>(p));
        gates[found].pmos.push_back(pins[p].gate_pmos);
        gate_of[p] = found;
    }

    // Contact choices that break the poly rules together
    Length line_reach = row.pad / 2 + rules.gate_space + rules.nmos_length_min / 2;
    Length pad_reach = row.pad + rules.gate_space;
    int gap = row.cut_track_gap;
    std::map<std::pair<int, int>, std::vector<std::pair<int, int>>> poly_clash;  // (gate, choice) -> (gate, choice)
    json contact_stats;
    std::vector<int> preferred(gates.size(), -1);  // the contact z3 chose; the router may leave it at a price
    for (std::size_t a = 0; a < gates.size(); ++a) {
        for (std::size_t b = 0; b < gates.size(); ++b) {
            if (a == b || std::abs(gates[a].x - gates[b].x) > line_reach + 2 * shift) continue;
            for (std::size_t i = 0; i < gates[a].choices.size(); ++i) {
                const Choice& mine = gates[a].choices[i];
                Length pad_x = gates[a].x + mine.step * shift;
                for (std::size_t j = 0; j < gates[b].choices.size(); ++j) {
                    const Choice& other = gates[b].choices[j];
                    bool clash = false;

                    // My contact beside the other gate's poly, which reaches up or down to its contact
                    if (std::abs(pad_x - gates[b].x) < line_reach)
                        for (bool pmos : gates[b].pmos)
                            if (pmos ? other.track < mine.track + gap : other.track > mine.track - gap) clash = true;

                    // Two contacts side by side
                    Length other_x = gates[b].x + other.step * shift;
                    if (std::abs(pad_x - other_x) < pad_reach && std::abs(mine.track - other.track) < gap) clash = true;
                    if (clash) {
                        poly_clash[{static_cast<int>(a), static_cast<int>(i)}].push_back({static_cast<int>(b), static_cast<int>(j)});
                        poly_clash[{static_cast<int>(b), static_cast<int>(j)}].push_back({static_cast<int>(a), static_cast<int>(i)});
                    }
                }
            }
        }
    }

    // Terminals of each net: diffusion nodes, gates, and for ports a pin run
    std::set<std::string> port_names(problem.ports.begin(), problem.ports.end());
    struct NetPlan {
        std::vector<int> diffusion;  // nodes
        std::vector<int> gate_list;
        bool port = false;
        std::vector<std::vector<int>> runs;  // elements of each candidate pin run
        std::vector<std::vector<int>> keep;  // Metal2 shapes each run keeps clear
        std::vector<std::pair<Length, Length>> access;  // aligned stretch of via centres of each run
    };
    std::vector<NetPlan> plans(names.size());
    for (std::size_t p = 0; p < pins.size(); ++p) {
        int net = net_index[pins[p].net];
        if (pins[p].kind == PinKind::nmos_diffusion || pins[p].kind == PinKind::pmos_diffusion) {
            int n = node[elements[base_of[p]].column][elements[base_of[p]].track];
            if (std::find(plans[net].diffusion.begin(), plans[net].diffusion.end(), n) == plans[net].diffusion.end())
                plans[net].diffusion.push_back(n);
        }
        if (pins[p].kind == PinKind::gate &&
            std::find(plans[net].gate_list.begin(), plans[net].gate_list.end(), gate_of[p]) == plans[net].gate_list.end())
            plans[net].gate_list.push_back(gate_of[p]);
    }

    // Pin access. A block router reaches a pin through a Via1 on a vertical Metal2 track. The
    // platform's tracks share the 0.42 um pitch of the kit's Metal1 tracks, and with the cell origin
    // on the site grid, in either flip, they fall on the lattice of the greatest common divisor of
    // site width and pitch. A via range that holds an aligned stretch of two pitches less one
    // lattice step gives two access points at every phase. OpenROAD accepts a point whose via and a
    // Metal2 stub of three wire widths (its own step) towards one cell edge keep their spacing, so
    // the cell's Metal2 keeps its space from that area, towards the nearer edge.
    const Length pitch = row_template.track_pitch;
    Length lattice = row_template.site_width, remainder = pitch;
    while (remainder != 0) {
        Length next = lattice % remainder;
        lattice = remainder;
        remainder = next;
    }
    const Length access_span = 2 * pitch - lattice;
    const Length via_reach = rules.via1 / 2 + rules.via1_endcap;  // via centre to the end of its Metal1
    const Length landing = rules.via1 / 2 + rules.metal2_endcap;  // via centre to the end of its Metal2
    const Length stub = 3 * rules.metal2_width + rules.metal2_width / 2;
    // Sort the Metal2 shapes by their left edge, so that each pin finds those near it quickly
    std::vector<int> metal2_by_x;
    Length metal2_longest = 0;
    for (std::size_t e = 0; e < elements.size(); ++e)
        if (elements[e].layer == metal2) {
            metal2_by_x.push_back(static_cast<int>(e));
            metal2_longest = std::max(metal2_longest, elements[e].box[2] - elements[e].box[0]);
        }
    std::stable_sort(metal2_by_x.begin(), metal2_by_x.end(), [&](int one, int two) { return elements[one].box[0] < elements[two].box[0]; });
    for (int net = 1; net <= signals; ++net) {
        if (!port_names.count(names[net])) continue;
        plans[net].port = true;
        for (int t = 0; t < track_count; ++t) {
            Length y = row.track_y(tracks_low + t);
            bool south = 2 * y < row_template.height;
            for (int first = 0; first < column_count; ++first) {
                if (!overlaps_x(elements[node[first][t]].box, reach[net].first, reach[net].second)) continue;

                // Take the shortest run whose via range holds the aligned stretch
                Length low = (xs[first] - half + via_reach + lattice - 1) / lattice * lattice;
                int last = first;
                while (last < column_count && xs[last] + half - via_reach < low + access_span) ++last;
                if (last >= column_count) continue;
                std::vector<int> run;
                bool open = true;
                for (int c = first; c <= last && open; ++c) {
                    run.push_back(node[c][t]);
                    if (c < last) run.push_back(horizontal[c][t]);
                }
                for (int e : run) open = open && usable(e, net);
                if (!open) continue;
                Box keep_out = {low - landing, south ? y - stub : y - rules.metal2_width / 2, low + access_span + landing,
                                south ? y + rules.metal2_width / 2 : y + stub};
                std::vector<int> keep;
                auto first_near = std::lower_bound(metal2_by_x.begin(), metal2_by_x.end(), keep_out[0] - rules.metal2_space - metal2_longest,
                                                   [&](int e, Length x) { return elements[e].box[0] < x; });
                for (auto at = first_near; at != metal2_by_x.end() && elements[*at].box[0] <= keep_out[2] + rules.metal2_space; ++at)
                    if (distance(elements[*at].box, keep_out) < static_cast<double>(rules.metal2_space)) keep.push_back(*at);
                std::sort(keep.begin(), keep.end());
                plans[net].runs.push_back(run);
                plans[net].keep.push_back(keep);
                plans[net].access.push_back({low, low + access_span});
            }
        }
        if (plans[net].runs.empty()) fail(unsatisfiable, "routing " + name + ": port " + names[net] + " has no room for a pin");
    }

    // Choose every gate contact with z3 first: a place and a track for each gate such that no two
    // break the poly rules, no two of different nets crowd each other's Metal1, and none crowds
    // another net's contact strap or diffusion pin
    {
        z3::context context;
        Model model(context, budget, "contacts", name);
        std::set<int> pin_nodes;
        std::map<int, int> pin_node_net;
        for (int net = 1; net <= signals; ++net)
            for (int n : plans[net].diffusion) pin_node_net[n] = net;
        std::vector<z3::expr> pick;
        for (std::size_t g = 0; g < gates.size(); ++g) {
            pick.push_back(model.integer("contact:" + std::to_string(g)));
            z3::expr some = context.bool_val(false);
            for (std::size_t i = 0; i < gates[g].choices.size(); ++i) {
                const Choice& choice = gates[g].choices[i];
                bool open = usable(choice.node, gates[g].net) && usable(choice.cap, gates[g].net);
                for (const Neighbour& neighbour : near[choice.cap]) {
                    auto found = pin_node_net.find(neighbour.other);
                    if (found != pin_node_net.end() && found->second != gates[g].net) open = false;
                }
                if (open) some = some || pick[g] == static_cast<int>(i);
            }
            model.add(some, "contacts: places");
        }
        for (auto& [mine, clashes] : poly_clash)
            for (auto [other_gate, other_choice] : clashes)
                if (mine.first < other_gate)
                    model.add(!(pick[mine.first] == mine.second && pick[other_gate] == other_choice), "contacts: poly");
        for (std::size_t a = 0; a < gates.size(); ++a)
            for (std::size_t b = a + 1; b < gates.size(); ++b) {
                if (gates[a].net == gates[b].net || std::abs(gates[a].x - gates[b].x) > 4 * cap) continue;
                for (std::size_t i = 0; i < gates[a].choices.size(); ++i)
                    for (std::size_t j = 0; j < gates[b].choices.size(); ++j) {
                        const Box& one = elements[gates[a].choices[i].cap].box;
                        const Box& two = elements[gates[b].choices[j].cap].box;
                        if (distance(one, two) < static_cast<double>(rules.metal1_space))
                            model.add(!(pick[a] == static_cast<int>(i) && pick[b] == static_cast<int>(j)), "contacts: metal1");
                    }
            }
        if (model.check({}, "gate contacts") != z3::sat) model.unsat("the gate contacts");
        for (std::size_t g = 0; g < gates.size(); ++g) preferred[g] = static_cast<int>(model.value(pick[g]));
        contact_stats = model.statistics();
        print_statistics(contact_stats);
    }

    // Negotiated congestion: route every net, price shared and crowded shapes up, repeat
    std::vector<std::vector<int>> users(elements.size());
    std::vector<double> history(elements.size(), 0.0);
    std::map<std::pair<int, int>, double> choice_history;
    std::vector<int> chosen(gates.size(), -1);
    std::vector<std::vector<int>> owned(names.size());
    std::vector<std::vector<char>> owns(names.size(), std::vector<char>(elements.size(), 0));  // marks of owned
    std::vector<int> run_of(names.size(), -1);
    double pressure = 0.5;
    const int iterations = 200;
    auto base_cost = [&](int e) -> double {
        const Element& element = elements[e];
        // Metal2 costs more than Metal1 so that it is used only where Metal1 cannot close a net
        double layer_factor = element.layer == metal2 ? 1.5 : 1.0;
        switch (element.kind) {
            case Kind::horizontal: return layer_factor * static_cast<double>(element.box[2] - element.box[0]);
            case Kind::vertical: return layer_factor * 600.0;
            case Kind::via: return 900.0;
            default: return 20.0;
        }
    };
    // Count, for every shape, the users of it and of the shapes near it, and for the net being
    // routed its own share of that count, so a price needs no walk over the near shapes
    std::vector<int> near_users(elements.size(), 0), own_users(elements.size(), 0);
    std::vector<int> kept_clear(elements.size(), 0);  // chosen pins whose access area holds the shape
    std::vector<int> own_touched;
    int routing = 0;
    auto crowd = [&](int e, int net) {
        if (net == routing) return near_users[e] - own_users[e] + kept_clear[e];
        int count = kept_clear[e];
        for (int user : users[e]) count += user != net;
        for (const Neighbour& neighbour : near[e])
            for (int user : users[neighbour.other])
                if (user != net || neighbour.kind == Near::hard) ++count;
        return count;
    };
    auto count_use = [&](int net, int e, int step) {
        near_users[e] += step;
        if (net == routing) { own_users[e] += step; own_touched.push_back(e); }
        for (const Neighbour& neighbour : near[e]) {
            near_users[neighbour.other] += step;
            if (net == routing && neighbour.kind != Near::hard) {
                own_users[neighbour.other] += step;
                own_touched.push_back(neighbour.other);
            }
        }
    };
    auto price_with = [&](int e, int net, int extra) {
        return (base_cost(e) + history[e]) * (1.0 + pressure * (crowd(e, net) + extra));
    };
    auto price = [&](int e, int net) { return price_with(e, net, 0); };
    auto choice_price = [&](int gate, int index, int net) {
        const Choice& choice = gates[gate].choices[index];
        double cost = price(choice.cap, net);
        int clashes = 0;
        auto found = poly_clash.find({gate, index});
        if (found != poly_clash.end())
            for (auto [other_gate, other_choice] : found->second) clashes += chosen[other_gate] == other_choice;
        auto memory = choice_history.find({gate, index});
        double remembered = memory == choice_history.end() ? 0.0 : memory->second;
        double moved = index == preferred[gate] ? 0.0 : 300.0;
        return cost + moved + (400.0 + remembered) * (1.0 + pressure * clashes) - 400.0;
    };
    // Tell whether a contact choice keeps the poly rules with every contact chosen so far. A gate
    // takes only such choices while it has any, since a poly clash is a fault no wire can mend.
    auto clash_free = [&](int gate, int index) {
        auto found = poly_clash.find({gate, index});
        if (found == poly_clash.end()) return true;
        for (auto [other_gate, other_choice] : found->second)
            if (chosen[other_gate] == other_choice) return false;
        return true;
    };
    auto open_choices = [&](int gate, int net) {
        std::vector<int> open, clear;
        for (std::size_t i = 0; i < gates[gate].choices.size(); ++i) {
            if (!usable(gates[gate].choices[i].node, net) || !usable(gates[gate].choices[i].cap, net)) continue;
            open.push_back(static_cast<int>(i));
            if (clash_free(gate, static_cast<int>(i))) clear.push_back(static_cast<int>(i));
        }
        return clear.empty() ? open : clear;
    };
    auto occupy = [&](int net, int e) {
        if (std::find(users[e].begin(), users[e].end(), net) == users[e].end()) {
            users[e].push_back(net);
            count_use(net, e, 1);
        }
        if (!owns[net][e]) {
            owns[net][e] = 1;
            owned[net].push_back(e);
        }
    };
    auto release = [&](int net) {
        for (int e : owned[net]) {
            auto found = std::find(users[e].begin(), users[e].end(), net);
            if (found != users[e].end()) {
                users[e].erase(found);
                count_use(net, e, -1);
            }
            owns[net][e] = 0;
        }
        owned[net].clear();
        for (int g : plans[net].gate_list) chosen[g] = -1;
        if (run_of[net] >= 0)
            for (int e : plans[net].keep[run_of[net]]) --kept_clear[e];
        run_of[net] = -1;
    };

    // Tell whether a near shape is one of this net's, closer than the space rule across a gap
    // that filling the shapes between would close
    auto bridges_own = [&](const Neighbour& neighbour, int net) {
        if (neighbour.kind != Near::bridged) return false;
        const std::vector<int>& others = users[neighbour.other];
        return std::find(others.begin(), others.end(), net) != others.end() || fixed_net[neighbour.other] == net;
    };

    // List the shapes that fill such a gap: the node between two stacked shapes, or the wires and
    // nodes along the track
    auto shapes_between = [&](const Neighbour& neighbour) {
        std::vector<int> shapes;
        bool lower = neighbour.layer == metal1;
        if (neighbour.filler >= 0) return std::vector<int>{neighbour.filler};
        if (neighbour.upright) {
            shapes.push_back(lower ? vertical[neighbour.from][neighbour.band] : m2vertical[neighbour.from][neighbour.band]);
            shapes.push_back(lower ? node[neighbour.from][neighbour.band] : m2node[neighbour.from][neighbour.band]);
            shapes.push_back(lower ? node[neighbour.from][neighbour.band + 1] : m2node[neighbour.from][neighbour.band + 1]);
            return shapes;
        }
        if (neighbour.from == neighbour.to)
            shapes.push_back(lower ? node[neighbour.from][neighbour.band] : m2node[neighbour.from][neighbour.band]);
        for (int c = neighbour.from; c < neighbour.to; ++c) {
            shapes.push_back(wire_at(neighbour.layer, c, neighbour.band));
            shapes.push_back(lower ? node[c][neighbour.band] : m2node[c][neighbour.band]);
            shapes.push_back(lower ? node[c + 1][neighbour.band] : m2node[c + 1][neighbour.band]);
        }
        return shapes;
    };

    // Grow a net's Metal1 and Metal2 pieces below the least area, one wire and node at a time
    // from a node of the piece. Inside the negotiation the cheapest growth is taken whatever its
    // users, so that other nets are priced out of the room a small piece needs; at the end only
    // free shapes are taken. Returns the places of the pieces that could not grow.
    auto union_area = [](const std::vector<Box>& boxes) {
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
    };
    auto free_for = [&](int e, int net) {
        if (!usable(e, net)) return false;
        for (int user : users[e]) if (user != net) return false;
        for (const Neighbour& neighbour : near[e])
            for (int user : users[neighbour.other])
                if (user != net || neighbour.kind == Near::hard) return false;
        return true;
    };
    std::vector<std::vector<int>> fixed_of(names.size());
    for (std::size_t e = 0; e < elements.size(); ++e)
        if (elements[e].kind == Kind::base && elements[e].fixed > 0) fixed_of[elements[e].fixed].push_back(static_cast<int>(e));
    std::vector<int> piece_of(elements.size(), -1);
    int grown = 0, grown_in_rounds = 0;
    auto grow_pieces = [&](int net, bool priced) {
        std::vector<Length> small;
        for (int layer : {static_cast<int>(metal1), static_cast<int>(metal2)}) {
            // Split the net's metal of the layer into touching pieces
            std::vector<int> metal;
            for (int e : owned[net]) if (elements[e].layer == layer) metal.push_back(e);
            if (layer == metal1) metal.insert(metal.end(), fixed_of[net].begin(), fixed_of[net].end());
            auto in_metal = [&](int e) { return owns[net][e] != 0 || (elements[e].kind == Kind::base && elements[e].fixed == net); };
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
                    for (const Neighbour& neighbour : near[e])
                        if (neighbour.kind == Near::touching && piece_of[neighbour.other] < 0 &&
                            elements[neighbour.other].layer == layer && in_metal(neighbour.other)) {
                            piece_of[neighbour.other] = index;
                            pieces.back().push_back(neighbour.other);
                            stack.push_back(neighbour.other);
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
    };

    // Keep the path prices between searches and reset only the shapes that a search reached
    std::vector<double> path_cost(elements.size(), 1e300);
    std::vector<int> path_from(elements.size(), -1);
    std::vector<int> landing_of(elements.size(), -1), landing1_of(elements.size(), -1);  // landings of each via reached
    std::vector<int> searched;
    std::vector<char> aimed(elements.size(), 0);  // marks the targets of the search

    // Count the shapes of the last few steps of a path that a new shape may not stand beside. The
    // prices see only shapes already laid, so without this count a path crowds itself, as an
    // upright Metal1 landing does with the node one track over in its column.
    const int path_reach = 4;
    std::vector<char> in_tree(elements.size(), 0);
    std::vector<int> tree;
    auto path_clashes = [&](int shape, int from) {
        if (hard_near[shape].empty()) return 0;
        int count = 0;
        for (int at = from, step = 0; step < path_reach && at >= 0 && !in_tree[at]; ++step, at = path_from[at])
            for (int other : hard_near[shape])
                count += other == at || other == landing1_of[at] || other == landing_of[at];
        return count;
    };

    // Centre lines of the shapes, for the A* bound of a search: every step costs at least its
    // base price, which is the length along a track and 600 per track pitch up or down
    std::vector<Length> centre_x0(elements.size()), centre_x1(elements.size()), centre_y0(elements.size()), centre_y1(elements.size());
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
    const double climb = 600.0 / static_cast<double>(row.track_pitch);
    std::vector<std::pair<Length, Length>> goals;
    auto bound = [&](int e) {
        double best = 1e300;
        for (auto [x, y] : goals) {
            Length dx = std::max<Length>(0, std::max(centre_x0[e] - x, x - centre_x1[e]));
            Length dy = std::max<Length>(0, std::max(centre_y0[e] - y, y - centre_y1[e]));
            best = std::min(best, static_cast<double>(dx) + climb * static_cast<double>(dy));
        }
        return best;
    };

    // Grow one net's tree: from its run or first terminal, join the nearest terminal each time
    auto route_net = [&](int net) -> bool {
        NetPlan& plan = plans[net];
        for (int e : own_touched) own_users[e] = 0;
        own_touched.clear();
        routing = net;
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
            using Entry = std::tuple<double, double, int>;  // bound, price so far, shape
            std::priority_queue<Entry, std::vector<Entry>, std::greater<Entry>> queue;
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
            for (int n : starts) queue.push({path_cost[n] + bound(n), path_cost[n], n});
            for (int e : tree) { path_cost[e] = 0; searched.push_back(e); queue.push({bound(e), 0.0, e}); }
            int reached = -1;
            double reached_cost = 1e300;
            while (!queue.empty()) {
                auto [least, distance_so_far, e] = queue.top();
                queue.pop();
                if (distance_so_far > path_cost[e]) continue;
                if (least >= reached_cost) break;
                auto hit = aimed[e] ? target.find(e) : target.end();
                if (hit != target.end() && (!in_tree[e] || hit->second.first >= 0)) {
                    double finish = distance_so_far;
                    if (hit->second.first >= 0) {
                        int contact = gates[hit->second.first].choices[hit->second.second].cap;
                        finish += choice_price(hit->second.first, hit->second.second, net) +
                                  (base_cost(contact) + history[contact]) * pressure * path_clashes(contact, e);
                    }
                    if (finish < reached_cost) { reached_cost = finish; reached = e; }
                }
                for (int other : elements[e].neighbours) {
                    if (!usable(other, net)) continue;
                    int landing = -1, landing2 = -1;
                    double step = price_with(other, net, path_clashes(other, e));
                    if (elements[other].kind == Kind::via) {
                        // Take the cheaper of the flat and the upright landing on each layer
                        int c = site_column[elements[other].column], t = elements[other].track;
                        double best_lower = 1e300;
                        for (int option : {caps[c][t], upright1[c][t]}) {
                            if (option < 0 || !usable(option, net)) continue;
                            double option_price = price_with(option, net, path_clashes(option, e));
                            if (option_price < best_lower) { best_lower = option_price; landing = option; }
                        }
                        if (landing < 0) continue;
                        double best_landing = 1e300;
                        for (int option : {m2cap[elements[other].column][elements[other].upper],
                                           m2upright[elements[other].column][elements[other].upper]}) {
                            if (option < 0 || !usable(option, net)) continue;
                            double option_price = price_with(option, net, path_clashes(option, e));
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
                        queue.push({path_cost[other] + bound(other), path_cost[other], other});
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
        bool filled = true;
        while (filled) {
            filled = false;
            std::vector<int> current = owned[net];
            for (int e : current) {
                for (const Neighbour& neighbour : near[e]) {
                    if (!bridges_own(neighbour, net)) continue;
                    for (int between : shapes_between(neighbour)) {
                        if (!owns[net][between]) {
                            occupy(net, between);
                            filled = true;
                        }
                    }
                }
            }
        }

        // Grow small pieces at a price
        grow_pieces(net, true);
        return true;
    };

    // Tell whether a used shape is shared or too close to a shape it must not near
    auto in_conflict = [&](int e) {
        bool bad = users[e].size() > 1 || (!users[e].empty() && kept_clear[e] > 0);
        for (const Neighbour& neighbour : near[e])
            for (int user : users[neighbour.other])
                for (int mine : users[e])
                    if (user != mine || neighbour.kind == Near::hard) bad = true;
        return bad;
    };

    // Route all nets in a fixed order, the widest first
    std::vector<int> net_order;
    for (int net = 1; net <= signals; ++net) net_order.push_back(net);
    std::sort(net_order.begin(), net_order.end(), [&](int a, int b) {
        Length span_a = reach[a].second - reach[a].first, span_b = reach[b].second - reach[b].first;
        return span_a != span_b ? span_a > span_b : a < b;
    });

    // Keep a copy of the routing of a list of nets, and lay such a copy back
    struct Saved {
        std::vector<int> nets;
        std::vector<std::vector<int>> owned;
        std::vector<std::vector<int>> chosen;
        std::vector<int> run;
    };
    auto save_nets = [&](const std::vector<int>& nets) {
        Saved saved{nets, {}, {}, {}};
        for (int net : nets) {
            saved.owned.push_back(owned[net]);
            saved.chosen.emplace_back();
            for (int g : plans[net].gate_list) saved.chosen.back().push_back(chosen[g]);
            saved.run.push_back(run_of[net]);
        }
        return saved;
    };
    auto restore_nets = [&](const Saved& saved) {
        for (int net : saved.nets) release(net);
        for (std::size_t i = 0; i < saved.nets.size(); ++i) {
            int net = saved.nets[i];
            for (int e : saved.owned[i]) occupy(net, e);
            for (std::size_t g = 0; g < plans[net].gate_list.size(); ++g) chosen[plans[net].gate_list[g]] = saved.chosen[i][g];
            run_of[net] = saved.run[i];
            if (run_of[net] >= 0)
                for (int e : plans[net].keep[run_of[net]]) ++kept_clear[e];
        }
    };

    // Print a shape in conflict with its users and the users near it
    auto print_conflict = [&](const char* label, int e) {
        std::cerr << label << " " << static_cast<int>(elements[e].kind) << " layer " << elements[e].layer << " x " << elements[e].box[0]
                  << ".." << elements[e].box[2] << " y " << elements[e].box[1] << ".." << elements[e].box[3] << " kept "
                  << kept_clear[e] << " users";
        for (int user : users[e]) std::cerr << " " << names[user];
        std::cerr << " near:";
        for (const Neighbour& neighbour : near[e])
            for (int user : users[neighbour.other])
                std::cerr << " [" << static_cast<int>(elements[neighbour.other].kind) << " " << names[user] << " "
                          << static_cast<int>(neighbour.kind) << " x " << elements[neighbour.other].box[0] << " y "
                          << elements[neighbour.other].box[1] << "]";
        std::cerr << "\n";
    };

    int iteration = 0, overused = -1, best_overused = -1, best_round = 0;
    Saved best_routing;
    const bool debug = std::getenv("KNITFLOP_DEBUG") != nullptr;
    const int patience = 40;

    // An attempt whose fewest conflicts stay above this count does not route, so it stops sooner.
    // Its conflicts still guide the widening.
    const int far_conflicts = 320, far_patience = 15;
    auto patience_now = [&]() { return best_overused > far_conflicts ? far_patience : patience; };
    for (iteration = 1; iteration <= iterations; ++iteration) {
        for (int net : net_order) {
            release(net);
            if (!route_net(net)) fail(unsatisfiable, "routing " + name + ": net " + names[net] + " cannot reach all its pins");
        }

        // Count shapes in conflict and price them for the next round
        bool last = iteration == iterations || (best_overused >= 0 && iteration - best_round >= patience_now());
        overused = 0;
        int shared_shape = 0, same_net_close = 0, other_net_close = 0;
        for (std::size_t e = 0; debug && e < elements.size(); ++e) {
            if (users[e].size() > 1) ++shared_shape;
            for (const Neighbour& neighbour : near[e])
                for (int user : users[neighbour.other])
                    for (int mine : users[e]) {
                        if (user == mine && neighbour.kind == Near::hard) ++same_net_close;
                        if (user != mine) ++other_net_close;
                    }
        }
        if (std::getenv("KNITFLOP_DEBUG") && (iteration % 10 == 0 || iteration == 1))
            std::cerr << "round " << iteration << " pressure " << pressure << ": shared " << shared_shape
                      << " same-net close " << same_net_close << " other-net close " << other_net_close << "\n";
        for (std::size_t e = 0; e < elements.size(); ++e) {
            if (users[e].empty()) continue;
            bool bad = in_conflict(static_cast<int>(e));
            if (bad && std::getenv("KNITFLOP_DEBUG") && last && overused < 40) print_conflict("conflict", static_cast<int>(e));
            if (bad) {
                ++overused;
                history[e] += base_cost(static_cast<int>(e));
            }
        }
        for (std::size_t g = 0; g < gates.size(); ++g) {
            auto found = poly_clash.find({static_cast<int>(g), chosen[g]});
            if (found == poly_clash.end()) continue;
            for (auto [other_gate, other_choice] : found->second)
                if (chosen[other_gate] == other_choice) {
                    if (std::getenv("KNITFLOP_DEBUG") && last)
                        std::cerr << "poly clash " << names[gates[g].net] << " at " << gates[g].x << " choice "
                                  << gates[g].choices[chosen[g]].step << "/" << gates[g].choices[chosen[g]].track << " with "
                                  << names[gates[other_gate].net] << " at " << gates[other_gate].x << " choice "
                                  << gates[other_gate].choices[other_choice].step << "/" << gates[other_gate].choices[other_choice].track << "\n";
                    ++overused;
                    choice_history[{static_cast<int>(g), chosen[g]}] += 200.0;
                }
        }
        if (std::getenv("KNITFLOP_DEBUG")) std::cerr << "round " << iteration << " overused " << overused << "\n";
        if (overused == 0) break;

        // Stop early when the count of shapes in conflict has not fallen for a while
        if (best_overused < 0 || overused < best_overused) {
            best_overused = overused;
            best_round = iteration;
            best_routing = save_nets(net_order);
        } else if (iteration - best_round >= patience_now()) {
            break;
        }
        pressure *= 1.3;
    }
    // Go back to the round with the fewest conflicts
    if (overused > 0 && best_overused >= 0 && best_overused < overused) {
        restore_nets(best_routing);
        overused = best_overused;
        if (debug) std::cerr << "back to round " << best_round << " with " << overused << " conflicts\n";
    }

    // Repair a few conflicts left by the negotiation, for a counted number of passes. Each pass
    // routes each net in conflict again alone, with every shape in use priced far above any wire,
    // then negotiates again among the nets near the conflicts for a counted number of rounds. A
    // change is kept only where fewer conflicts are left.
    auto conflicts_now = [&](std::vector<char>& net_bad) {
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
    };
    const int repair_passes = 4, repair_limit = 80, repair_rounds = 40;
    const double repair_pressure = 1e4;
    const Length repair_window = 2 * row_template.site_width;
    int repaired = 0, repair_pass = 0, regrouped = 0;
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

    std::vector<Length> small_places;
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

    if (overused != 0 && std::getenv("KNITFLOP_DEBUG")) {
        std::set<int> terminal_nodes;
        for (int net = 1; net <= signals; ++net) for (int n : plans[net].diffusion) terminal_nodes.insert(n);
        for (std::size_t g = 0; g < gates.size(); ++g)
            if (chosen[g] >= 0) { terminal_nodes.insert(gates[g].choices[chosen[g]].node); terminal_nodes.insert(gates[g].choices[chosen[g]].cap); }
        std::map<std::string, int> tally;
        for (std::size_t e = 0; e < elements.size(); ++e) {
            if (users[e].empty()) continue;
            for (const Neighbour& neighbour : near[e])
                for (int user : users[neighbour.other])
                    for (int mine : users[e])
                        if (user != mine) {
                            bool a = terminal_nodes.count(static_cast<int>(e)), b = terminal_nodes.count(neighbour.other);
                            std::string key = std::string(a && b ? "terminal-terminal" : (a || b) ? "terminal-wire" : "wire-wire") +
                                              " layer " + std::to_string(elements[e].layer) + " x " + std::to_string(elements[e].box[0] / 2000 * 2);
                            ++tally[key];
                        }
        }
        for (auto& [key, number] : tally) std::cerr << "  " << key << ": " << number << "\n";
    }
    // Tell the caller where the conflicts stand
    if (overused != 0 && crowded) {
        for (std::size_t e = 0; e < elements.size(); ++e)
            if (!users[e].empty() && in_conflict(static_cast<int>(e)))
                crowded->push_back((elements[e].box[0] + elements[e].box[2]) / 2);
        for (Length place : small_places) crowded->push_back(place);
    }
    if (overused != 0)
        fail(unsatisfiable, "routing " + name + ": " + std::to_string(overused) + " shapes still in conflict after " +
                                std::to_string(std::min(iteration, iterations)) + " rounds");

    // Read the wires
    GridRoute route;
    for (std::size_t e = 0; e < elements.size(); ++e) {
        if (users[e].empty()) continue;
        const Element& element = elements[e];
        if (element.layer == cut) {
            route.via1.push_back(element.box);
            ++route.jumpers;
        } else if (element.layer == metal2) {
            route.metal2.push_back(element.box);
        } else {
            route.metal1.push_back(element.box);
        }
        ++route.elements;
        const std::string& net_name = names[users[e].front()];
        if (element.kind == Kind::node && element.layer == metal1 && !route.label_points.count(net_name))
            route.label_points[net_name] = {xs[element.column], row.track_y(tracks_low + element.track)};
    }
    route.pad_track.assign(pins.size(), -1);
    route.pad_x.assign(pins.size(), 0);
    for (std::size_t p = 0; p < pins.size(); ++p) {
        if (gate_of[p] < 0) continue;
        const Gate& gate = gates[gate_of[p]];
        if (chosen[gate_of[p]] < 0) fail(unsatisfiable, "routing " + name + ": gate of " + pins[p].net + " got no contact");
        const Choice& choice = gate.choices[chosen[gate_of[p]]];
        route.pad_track[p] = tracks_low + choice.track;
        route.pad_x[p] = gate.x + choice.step * shift;
    }
    for (int net = 1; net <= signals; ++net) {
        if (run_of[net] < 0) continue;
        const std::vector<int>& run = plans[net].runs[run_of[net]];
        const Element& first = elements[run.front()];
        const Element& last = elements[run.back()];
        Length y = row.track_y(tracks_low + first.track);
        route.port_boxes[names[net]] = {first.box[0], y - half, last.box[2], y + half};
        route.label_points[names[net]] = {(xs[first.column] + xs[last.column]) / 2 / rules.grid * rules.grid, y};
    }
    // Count each pin's access points at every site phase, the least of both flips, and the
    // platform's vertical Metal2 tracks that cross the cell clear of its Metal2 at every phase
    auto modulo = [](Length value, Length base) { return ((value % base) + base) % base; };
    auto points_in = [&](Length low, Length high, Length residue) {
        Length first = low + modulo(residue - low, pitch);
        return first > high ? 0 : static_cast<int>((high - first) / pitch) + 1;
    };
    int phases = static_cast<int>(pitch / lattice);
    json access_points = json::object();
    for (int net = 1; net <= signals; ++net) {
        if (run_of[net] < 0) continue;
        auto [low, high] = plans[net].access[run_of[net]];
        json counts = json::array();
        for (int phase = 0; phase < phases; ++phase) {
            Length offset = modulo(-phase * row_template.site_width, pitch);
            Length mirrored = modulo(width + phase * row_template.site_width, pitch);
            counts.push_back(std::min(points_in(low, high, offset), points_in(low, high, mirrored)));
        }
        access_points[names[net]] = counts;
    }
    json free_tracks = json::array();
    for (int phase = 0; phase < phases; ++phase) {
        int total = 0, free = 0;
        for (Length x = modulo(-phase * row_template.site_width, pitch); x <= width; x += pitch) {
            ++total;
            bool clear = true;
            for (const Box& box : route.metal2)
                if (box[0] - rules.metal2_space < x + half2 && box[2] + rules.metal2_space > x - half2) clear = false;
            free += clear;
        }
        free_tracks.push_back({{"tracks", total}, {"free", free}});
    }

    double seconds = std::chrono::duration<double>(std::chrono::steady_clock::now() - start_time).count();
    // The routing's z3 figures are those of its gate contact solve
    route.stats = {{"level", "routing"}, {"name", name}, {"columns", column_count}, {"elements", elements.size()},
                   {"near_pairs", pairs}, {"rounds", iteration}, {"vias", route.jumpers},
                   {"metal2_shapes", route.metal2.size()}, {"pin_access_points", access_points},
                   {"free_metal2_tracks", free_tracks},
                   {"metal_elements", route.elements}, {"grown", grown}, {"grown_in_rounds", grown_in_rounds},
                   {"repaired_nets", repaired}, {"repaired_groups", regrouped}, {"repair_passes", repair_pass},
                   {"seconds", seconds},
                   {"variables", contact_stats.value("variables", 0)}, {"assertions", contact_stats.value("assertions", 0)},
                   {"rlimit_used", contact_stats.value("rlimit_used", std::uint64_t{0})},
                   {"checks", contact_stats.value("checks", json::array())}, {"contacts", contact_stats}};
    return route;
}

}  // namespace knitflop
