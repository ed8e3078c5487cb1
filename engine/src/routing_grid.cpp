// Routing grid: nets, columns, shapes, their neighbours and near pairs

#include <algorithm>
#include <cmath>
#include <cstdlib>

#include "router.hpp"

namespace knitflop::router {

double distance(const Box& one, const Box& two) {
    double dx = std::max<double>(0, std::max(one[0] - two[2], two[0] - one[2]));
    double dy = std::max<double>(0, std::max(one[1] - two[3], two[1] - one[3]));
    return std::sqrt(dx * dx + dy * dy);
}

bool overlaps_x(const Box& box, Length low, Length high) { return box[2] >= low && box[0] <= high; }

Router::Router(const Problem& problem, const Rules& rules, const Row& row, const Template& row_template, Budget& budget,
               const std::vector<Pin>& pins, const std::vector<Box>& diffusion, Length width, const std::string& name,
               std::vector<Length>* crowded)
    : problem(problem), rules(rules), row(row), row_template(row_template), budget(budget), pins(pins),
      diffusion(diffusion), width(width), name(name), crowded(crowded), start_time(std::chrono::steady_clock::now()),
      half(row.trunk_width / 2), cap(rules.via1 / 2 + rules.via1_endcap), strap(row.strap_width / 2),
      shift(row.pad_shift), half2(rules.metal2_width / 2), cap2(rules.via1 / 2 + rules.metal2_endcap),
      debug(std::getenv("KNITFLOP_DEBUG") != nullptr) {}

// Number the nets: signals from 1, supplies after them
void Router::number_nets() {
    names = {""};
    for (const Pin& pin : pins)
        if (pin.kind != PinKind::supply && !net_index.count(pin.net)) {
            net_index[pin.net] = static_cast<int>(names.size());
            names.push_back(pin.net);
        }
    signals = static_cast<int>(names.size()) - 1;
    for (const std::string& supply : {problem.ground, problem.power}) {
        net_index[supply] = static_cast<int>(names.size());
        names.push_back(supply);
    }
}

// Collect the columns: diffusions, gates, shifted contacts and sites
void Router::collect_columns() {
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
    for (Length x : columns)
        if (x >= low && x <= high) xs.push_back(x);
    for (std::size_t c = 0; c < xs.size(); ++c) column_of[xs[c]] = static_cast<int>(c);
    tracks_low = row.track_low;
    tracks_high = row.track_high;
    track_count = tracks_high - tracks_low + 1;
    column_count = static_cast<int>(xs.size());

    // Reach of each net: its pins with some room around
    Length room = 2 * row_template.site_width;
    reach.assign(names.size(), {width, 0});
    for (const Pin& pin : pins) {
        int net = net_index[pin.net];
        reach[net].first = std::min(reach[net].first, pin.x - shift - room);
        reach[net].second = std::max(reach[net].second, pin.x + shift + room);
    }
}

std::vector<int> Router::allowed_at(const Box& box) const {
    std::vector<int> found;
    for (int net = 1; net <= signals; ++net)
        if (overlaps_x(box, reach[net].first, reach[net].second)) found.push_back(net);
    return found;
}

int Router::add(Element element) {
    elements.push_back(element);
    return static_cast<int>(elements.size()) - 1;
}

// Build the grid elements
void Router::build_elements() {
    node.assign(column_count, std::vector<int>(track_count, -1));
    caps = horizontal = vertical = node;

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

    // Metal2 runs on the same track heights as Metal1, with Via1 down to Metal1 nodes. Metal2 may
    // stand at any grid column, so that a net can leave a crowded Metal1 channel right over its own
    // strap or gate contact.
    for (std::size_t c = 0; c < xs.size(); ++c)
        if (xs[c] - cap2 >= rules.metal2_space / 2 && xs[c] + cap2 <= width - rules.metal2_space / 2) {
            site_x.push_back(xs[c]);
            site_column.push_back(static_cast<int>(c));
        }
    for (int t = 0; row.track_y(t) <= row_template.height; ++t) {
        Length y = row.track_y(t);
        if (y - half2 >= rules.metal2_space / 2 && y + half2 <= row_template.height - rules.metal2_space / 2) m2_y.push_back(y);
    }
    site_count = static_cast<int>(site_x.size());
    m2_count = static_cast<int>(m2_y.size());
    m2node.assign(site_count, std::vector<int>(m2_count, -1));
    m2horizontal = m2vertical = m2cap = m2upright = m2node;
    via.assign(site_count, std::vector<int>(track_count, -1));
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
    upright1.assign(column_count, std::vector<int>(track_count, -1));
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
    patch.assign(column_count, std::vector<int>(track_count, -1));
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
    base_of.assign(pins.size(), -1);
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
}

void Router::link(int one, int two) {
    elements[one].neighbours.push_back(two);
    elements[two].neighbours.push_back(one);
}

// Link the wires of one layer to its nodes
// Each node gets its links in the same order as when the layers and vias were
// linked column by column, so the router's search order is unchanged.
void Router::link_layer(const std::vector<std::vector<int>>& across, const std::vector<std::vector<int>>& up,
                        const std::vector<std::vector<int>>& nodes, int columns, int rows) {
    for (int c = 0; c < columns; ++c)
        for (int t = 0; t < rows; ++t) {
            if (c + 1 < columns) {
                link(across[c][t], nodes[c][t]);
                link(across[c][t], nodes[c + 1][t]);
            }
            if (t + 1 < rows) {
                link(up[c][t], nodes[c][t]);
                link(up[c][t], nodes[c][t + 1]);
            }
        }
}

// Link neighbours
void Router::link_neighbours() {
    link_layer(horizontal, vertical, node, column_count, track_count);
    link_layer(m2horizontal, m2vertical, m2node, site_count, m2_count);
    for (int k = 0; k < site_count; ++k) {
        for (int t = 0; t < track_count; ++t) {
            if (via[k][t] < 0) continue;
            link(via[k][t], node[site_column[k]][t]);
            link(via[k][t], m2node[k][elements[via[k][t]].upper]);
        }
    }
    for (std::size_t p = 0; p < pins.size(); ++p)
        if (base_of[p] >= 0 && elements[base_of[p]].track >= 0)
            link(base_of[p], node[elements[base_of[p]].column][elements[base_of[p]].track]);
}

std::pair<int, int> Router::columns_of(const Element& element) const {
    int last = element.kind == Kind::horizontal ? element.column + 1 : element.column;
    return std::make_pair(element.column, last);
}

int Router::band_of(int layer, Length y0, Length y1) const {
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
}

int Router::wire_at(int layer, int column, int band) const {
    return layer == metal1 ? horizontal[column][band] : m2horizontal[column][band];
}

// Find the patch that joins an upright Metal1 landing to a shape one track over in its column
int Router::patch_between(int one, int two) const {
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
}

// Classify every pair of shapes closer than the space rule
void Router::classify_near() {
    near.assign(elements.size(), {});
    std::vector<int> order(elements.size());
    for (std::size_t e = 0; e < elements.size(); ++e) order[e] = static_cast<int>(e);
    std::sort(order.begin(), order.end(), [&](int one, int two) { return elements[one].box[0] < elements[two].box[0]; });
    pairs = 0;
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
}

// List for every shape the shapes it may never stand beside, whatever their nets
void Router::tabulate_usable() {
    hard_near.assign(elements.size(), {});
    for (std::size_t e = 0; e < elements.size(); ++e)
        for (const Neighbour& neighbour : near[e])
            if (neighbour.kind == Near::hard) hard_near[e].push_back(neighbour.other);

    // Copy the near lists flat, with the hard ones marked
    close_first.assign(elements.size() + 1, 0);
    close.clear();
    close.reserve(2 * static_cast<std::size_t>(pairs));
    for (std::size_t e = 0; e < elements.size(); ++e) {
        close_first[e] = close.size();
        for (const Neighbour& neighbour : near[e]) close.push_back({neighbour.other, neighbour.kind == Near::hard});
    }
    close_first[elements.size()] = close.size();

    // Shapes beside another net's fixed strap are closed to every other net
    closed.assign(elements.size(), {});
    fixed_net.assign(elements.size(), 0);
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
    shape_count = elements.size();
    open_to.assign((static_cast<std::size_t>(signals) + 1) * shape_count, 0);
    for (std::size_t e = 0; e < elements.size(); ++e) {
        const Element& element = elements[e];
        if (element.fixed >= 0 || element.kind == Kind::base) continue;
        for (int net : element.allowed)
            if (!closed[e].count(net)) open_to[static_cast<std::size_t>(net) * shape_count + e] = 1;
    }
}

}  // namespace knitflop::router
