// Channel routing on Metal1 tracks with Metal2 jumpers

#pragma once

#include "solver.hpp"

namespace knitflop {

struct ChannelPin {
    std::string net;
    PinKind kind;
    z3::expr x;       // diffusion column, or gate centre
    z3::expr pad_x;   // where the trunk must reach: the gate contact, shifted off the gate
    std::set<int> blocked;
    z3::expr active;
    int lowest = -1, highest = -1;  // gate pins: the tracks their contact may take
};

struct ChannelNet {
    std::string name;
    bool port = false;
    bool may_split = false;
    int fixed_track = -1;
    z3::expr needed;  // false when every pin is gone, as for a net shared without a contact
    bool escape = false;  // a trunk must reach an edge, so the net can leave its primitive
};

// A gate as the poly rules see it: its line, its contact pad and the row it serves
struct GateItem {
    int pin;
    z3::expr x, pad_x, shift;
    bool pmos;
    std::string net;
    int group;  // gates of one primitive
};

struct ChannelResult {
    std::map<std::string, std::vector<Trunk>> trunks;
    std::map<std::string, std::vector<Jumper>> jumpers;
    std::vector<int> pin_tracks;
};

class Channel {
  public:
    Channel(Model& model, const Rules& rules, const Row& row, const Template& row_template);

    // Build the routing model; edges bound the trunks
    void build(const std::vector<ChannelPin>& pins, const std::vector<ChannelNet>& nets,
               const z3::expr& left_edge, const z3::expr& right_edge);

    // Keep gate contact pads clear of other gates' poly, within each group
    void gate_rules(const std::vector<GateItem>& gates);
    z3::expr track_of(int pin) const { return contact_track(pin); }

    z3::expr splits() const { return splits_; }
    z3::expr wirelength() const { return wirelength_; }
    z3::expr metal2_length() const { return metal2_length_; }
    ChannelResult extract() const;

  private:
    struct NetVars {
        ChannelNet net;
        z3::expr track1, track2, split, site, left1, right1, left2, right2;
        std::vector<int> pins;
    };

    z3::expr pin_track(int pin) const;   // the trunk a pin attaches to
    z3::expr contact_track(int pin) const;  // gate pins: the track of the contact itself
    z3::expr blocks(int pin, const z3::expr& track) const;

    Model& model_;
    const Rules& rules_;
    const Row& row_;
    const Template& template_;
    std::vector<ChannelPin> pins_;
    std::vector<z3::expr> attach_;
    std::vector<z3::expr> contact_;  // per pin; gate pins have their own variable
    std::vector<int> pin_net_;
    std::vector<NetVars> nets_;
    z3::expr splits_, wirelength_, metal2_length_;
};

}  // namespace knitflop
