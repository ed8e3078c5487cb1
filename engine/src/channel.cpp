// Channel routing on Metal1 tracks with Metal2 jumpers

#include "channel.hpp"

namespace knitflop {

Channel::Channel(Model& model, const Rules& rules, const Row& row, const Template& row_template)
    : model_(model), rules_(rules), row_(row), template_(row_template),
      splits_(model.context.int_val(0)), wirelength_(model.context.int_val(0)),
      metal2_length_(model.context.int_val(0)) {}

z3::expr Channel::pin_track(int pin) const {
    const NetVars& net = nets_[pin_net_[pin]];
    return z3::ite(attach_[pin], net.track1, net.track2);
}

// A gate contact has a track of its own, so that the placement alone can be solved with the
// routing groups left out; the routing ties it to the trunk its pin attaches to
z3::expr Channel::contact_track(int pin) const { return contact_[pin]; }

z3::expr Channel::blocks(int pin, const z3::expr& track) const {
    const ChannelPin& found = pins_[pin];
    z3::context& context = model_.context;
    z3::expr hit = context.bool_val(false);
    for (int base : found.blocked) hit = hit || track == base;
    if (found.kind == PinKind::nmos_diffusion) hit = hit || track <= pin_track(pin);
    if (found.kind == PinKind::pmos_diffusion) hit = hit || track >= pin_track(pin);
    return hit;
}

void Channel::build(const std::vector<ChannelPin>& pins, const std::vector<ChannelNet>& nets,
                    const z3::expr& left_edge, const z3::expr& right_edge) {
    z3::context& context = model_.context;
    auto value = [&](Length number) { return context.int_val(static_cast<int64_t>(number)); };
    pins_ = pins;
    std::map<std::string, int> net_index;
    Length via_reach = rules_.via1 / 2 + rules_.via1_endcap;
    Length metal2_reach = rules_.metal2_width / 2 + rules_.metal2_space / 2;
    Length edge_space = rules_.metal1_space / 2;
    Length pin_length = template_.track_pitch - (template_.site_width % template_.track_pitch) +
                        rules_.via1 + 2 * rules_.via1_endcap;

    // Declare the trunks of each net
    for (const ChannelNet& net : nets) {
        std::string name = net.name;
        NetVars vars{net,
                     model_.integer("track1:" + name), model_.integer("track2:" + name),
                     model_.boolean("split:" + name), model_.integer("site:" + name),
                     model_.integer("left1:" + name), model_.integer("right1:" + name),
                     model_.integer("left2:" + name), model_.integer("right2:" + name), {}};
        net_index[name] = static_cast<int>(nets_.size());
        nets_.push_back(vars);
    }
    for (std::size_t index = 0; index < pins_.size(); ++index) {
        const ChannelPin& pin = pins_[index];
        int net = -1;
        if (pin.kind != PinKind::supply) {
            auto found = net_index.find(pin.net);
            if (found == net_index.end()) fail(bad_input, "channel: pin of unrouted net " + pin.net);
            net = found->second;
            nets_[net].pins.push_back(static_cast<int>(index));
        }
        pin_net_.push_back(net);
        if (net >= 0 && nets_[net].net.may_split)
            attach_.push_back(model_.boolean("attach:" + pin.net + ":" + std::to_string(index)));
        else
            attach_.push_back(context.bool_val(true));
        if (pin.kind == PinKind::gate) contact_.push_back(model_.integer("contact:" + pin.net + ":" + std::to_string(index)));
        else contact_.push_back(context.int_val(-1));
    }

    // Place each net's trunks
    std::vector<z3::expr> split_terms;
    for (NetVars& net : nets_) {
        const std::string group = "routing: tracks";
        for (const z3::expr* track : {&net.track1, &net.track2}) {
            model_.add(*track >= row_.track_low && *track <= row_.track_high, group);
        }
        if (net.net.fixed_track >= 0) model_.add(net.track1 == net.net.fixed_track, group);
        if (!net.net.may_split) model_.add(!net.split, "routing: jumpers");
        model_.add(z3::implies(!net.split, net.track2 == net.track1 && net.left2 == net.left1 &&
                                               net.right2 == net.right1), "routing: jumpers");

        // Join the halves of a split net with a Metal2 jumper
        z3::expr jumper = context.int_val(template_.site_width / 2) + net.site * context.int_val(template_.site_width);
        model_.add(net.site >= 0, "routing: jumpers");
        model_.add(z3::implies(net.split, net.track1 != net.track2 &&
                                              jumper - value(metal2_reach) >= left_edge &&
                                              jumper + value(metal2_reach) <= right_edge &&
                                              net.left1 <= jumper - value(via_reach) && net.right1 >= jumper + value(via_reach) &&
                                              net.left2 <= jumper - value(via_reach) && net.right2 >= jumper + value(via_reach)),
                   "routing: jumpers");
        split_terms.push_back(net.split);
        z3::expr span = z3::ite(net.track1 > net.track2, net.track1 - net.track2, net.track2 - net.track1);
        metal2_length_ = metal2_length_ + z3::ite(net.split, span, context.int_val(0));

        // Cover every pin from the trunk it attaches to
        for (int pin : net.pins) {
            const ChannelPin& found = pins_[pin];
            Length reach = found.kind == PinKind::gate ? row_.trunk_end_gate : row_.strap_width / 2;
            z3::expr attach = attach_[pin];
            z3::expr active = found.active;
            const z3::expr& x = found.pad_x;
            model_.add(z3::implies(active && attach, net.left1 <= x - value(reach) && net.right1 >= x + value(reach)),
                       "routing: pins");
            model_.add(z3::implies(active && !attach, net.left2 <= x - value(reach) && net.right2 >= x + value(reach)),
                       "routing: pins");
            // A split net may attach any pin to either trunk: its n side to one track and its p side
            // to another, which leaves the tracks between free for other nets to cross
            if (net.net.may_split) model_.add(z3::implies(!net.split, attach), "routing: pins");
            if (found.kind == PinKind::gate) {
                int lowest = found.lowest >= 0 ? found.lowest : row_.gate_track_low;
                int highest = found.highest >= 0 ? found.highest : row_.gate_track_high;
                model_.add(z3::implies(active, contact_track(pin) >= lowest && contact_track(pin) <= highest),
                           "contacts");
                model_.add(z3::implies(active, contact_track(pin) == pin_track(pin)), "routing: pins");
            }
        }

        // Keep trunks long enough, inside the cell, and pins reachable
        Length least = net.net.port ? std::max(row_.min_trunk, pin_length) : row_.min_trunk;
        z3::expr needed = net.net.needed;
        model_.add(z3::implies(needed, net.right1 - net.left1 >= value(least) && net.right2 - net.left2 >= value(row_.min_trunk)),
                   "routing: trunk length");
        model_.add(z3::implies(needed, net.left1 >= left_edge + value(edge_space) && net.right1 <= right_edge - value(edge_space) &&
                                           net.left2 >= left_edge + value(edge_space) && net.right2 <= right_edge - value(edge_space)),
                   "routing: cell edges");
        model_.add(z3::implies(!needed, !net.split && net.right1 == net.left1), "routing: trunk length");
        if (net.net.escape)
            model_.add(net.left1 <= left_edge + value(edge_space) || net.right1 >= right_edge - value(edge_space),
                       "routing: pin access");
        wirelength_ = wirelength_ + (net.right1 - net.left1) +
                      z3::ite(net.split, net.right2 - net.left2, context.int_val(0));
    }
    splits_ = sum_true(context, split_terms);

    // Keep trunks of different nets apart on a shared track
    Length space = rules_.metal1_space;
    for (std::size_t a = 0; a < nets_.size(); ++a) {
        for (std::size_t b = a + 1; b < nets_.size(); ++b) {
            NetVars& first = nets_[a];
            NetVars& second = nets_[b];
            std::vector<std::tuple<z3::expr, z3::expr, z3::expr>> one = {{first.track1, first.left1, first.right1}};
            std::vector<std::tuple<z3::expr, z3::expr, z3::expr>> two = {{second.track1, second.left1, second.right1}};
            if (first.net.may_split) one.push_back({first.track2, first.left2, first.right2});
            if (second.net.may_split) two.push_back({second.track2, second.left2, second.right2});
            z3::expr both = first.net.needed && second.net.needed;
            for (auto& [track1, left1, right1] : one)
                for (auto& [track2, left2, right2] : two)
                    model_.add(z3::implies(both && track1 == track2, right1 + static_cast<int>(space) <= left2 ||
                                                                 right2 + static_cast<int>(space) <= left1),
                               "routing: trunk spacing");
        }
    }

    // Keep trunks off the contact straps of other nets
    Length keepout = row_.strap_keepout;
    for (std::size_t pin = 0; pin < pins_.size(); ++pin) {
        const ChannelPin& found = pins_[pin];
        if (found.kind == PinKind::gate) continue;
        for (std::size_t net = 0; net < nets_.size(); ++net) {
            if (found.kind != PinKind::supply && pin_net_[pin] == static_cast<int>(net)) continue;
            NetVars& vars = nets_[net];
            std::vector<std::tuple<z3::expr, z3::expr, z3::expr>> trunks = {{vars.track1, vars.left1, vars.right1}};
            if (vars.net.may_split) trunks.push_back({vars.track2, vars.left2, vars.right2});
            for (auto& [track, left, right] : trunks)
                model_.add(z3::implies(vars.net.needed && found.active && blocks(static_cast<int>(pin), track),
                                       found.x + static_cast<int>(keepout) <= left ||
                                           found.x - static_cast<int>(keepout) >= right),
                           "routing: straps");
        }
    }

    // Give each jumper its own site column
    for (std::size_t a = 0; a < nets_.size(); ++a)
        for (std::size_t b = a + 1; b < nets_.size(); ++b)
            if (nets_[a].net.may_split && nets_[b].net.may_split)
                model_.add(z3::implies(nets_[a].split && nets_[b].split, nets_[a].site != nets_[b].site),
                           "routing: jumpers");
}

void Channel::gate_rules(const std::vector<GateItem>& gates) {
    z3::context& context = model_.context;
    auto value = [&](Length number) { return context.int_val(static_cast<int64_t>(number)); };
    Length half_gate = rules_.nmos_length_min / 2;
    Length line_reach = row_.pad / 2 + rules_.gate_space + half_gate;
    Length pad_reach = row_.pad + rules_.gate_space;
    int gap = row_.cut_track_gap;
    auto apart = [&](const z3::expr& one, const z3::expr& two, Length reach) {
        return one - two >= value(reach) || two - one >= value(reach);
    };

    for (const GateItem& gate : gates)
        model_.add(gate.shift >= -1 && gate.shift <= 1, "contacts");
    for (std::size_t a = 0; a < gates.size(); ++a) {
        for (std::size_t b = 0; b < gates.size(); ++b) {
            if (a == b || gates[a].group != gates[b].group) continue;
            const GateItem& pad = gates[a];
            const GateItem& line = gates[b];
            z3::expr pad_track = contact_track(pad.pin), line_track = contact_track(line.pin);

            // One poly where both rows' gates share a slot and a net
            z3::expr straight = context.bool_val(pad.net == line.net && pad.pmos != line.pmos) && pad.x == line.x;
            if (a < b && pad.net == line.net && pad.pmos != line.pmos)
                model_.add(z3::implies(straight, pad.shift == line.shift && pad_track == line_track), "contacts");

            // A pad beside another gate's poly needs that poly to stop short of it
            z3::expr clear = line.pmos ? line_track - pad_track >= gap : pad_track - line_track >= gap;
            std::string group = "contacts";
            model_.add(z3::implies(!straight && !apart(pad.pad_x, line.x, line_reach), clear), group);

            // Two pads side by side need tracks apart
            if (a < b)
                model_.add(z3::implies(!straight && !apart(pad.pad_x, line.pad_x, pad_reach),
                                       pad_track - line_track >= gap || line_track - pad_track >= gap),
                           group);
        }
    }
}

ChannelResult Channel::extract() const {
    ChannelResult result;
    for (const NetVars& net : nets_) {
        if (!model_.truth(net.net.needed)) continue;
        std::vector<Trunk> trunks;
        trunks.push_back({static_cast<int>(model_.value(net.track1)), model_.value(net.left1), model_.value(net.right1)});
        if (model_.truth(net.split)) {
            trunks.push_back({static_cast<int>(model_.value(net.track2)), model_.value(net.left2), model_.value(net.right2)});
            Length x = template_.site_width / 2 + model_.value(net.site) * template_.site_width;
            result.jumpers[net.net.name].push_back({x, trunks[0].track, trunks[1].track});
        }
        result.trunks[net.net.name] = trunks;
    }
    for (std::size_t pin = 0; pin < pins_.size(); ++pin)
        result.pin_tracks.push_back(pins_[pin].kind == PinKind::supply || !model_.truth(pins_[pin].active)
                                        ? -1
                                        : static_cast<int>(model_.value(pins_[pin].kind == PinKind::gate
                                                                            ? contact_track(static_cast<int>(pin))
                                                                            : pin_track(static_cast<int>(pin)))));
    return result;
}

}  // namespace knitflop
