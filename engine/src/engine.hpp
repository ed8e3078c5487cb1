// knitflop engine declarations

#pragma once

#include <array>
#include <cstdint>
#include <map>
#include <set>
#include <stdexcept>
#include <string>
#include <vector>

#include <nlohmann/json.hpp>

namespace knitflop {

using json = nlohmann::json;
using Length = std::int64_t;  // nanometres, always on the kit grid

// Exit codes of the plan's results table
enum ExitCode { solved = 0, bad_input = 1, unsatisfiable = 2, undecided = 3, limit_reached = 4 };

struct EngineError : std::runtime_error {
    ExitCode code;
    EngineError(ExitCode exit_code, const std::string& message)
        : std::runtime_error(message), code(exit_code) {}
};

[[noreturn]] void fail(ExitCode code, const std::string& message);

// Rule values resolved from the kit's rule table, in nm
struct Rules {
    std::string table_path;
    std::map<std::string, double> table;     // the kit's table, um
    std::map<std::string, Length> resolved;  // every value the engine uses, nm

    Length grid, activ_space, activ_extension, gate_space, gate_endcap, gate_to_activ;
    Length contact, contact_space, activ_enclosure, poly_enclosure, contact_poly_to_activ;
    Length contact_to_gate, psd_pgate_enclosure, psd_ngate_space, psd_pactiv_enclosure;
    Length psd_nactiv_space, nwell_pactiv_enclosure, nwell_nactiv_space;
    Length metal1_width, metal1_space, metal1_wide_space, metal1_enclosure, metal1_endcap;
    Length via1, via1_space, via1_enclosure, via1_endcap;
    Length metal2_width, metal2_space, metal2_enclosure, metal2_endcap;
    Length nmos_length_min, pmos_length_min;
    double metal1_area, metal2_area;  // nm2
};

Rules read_rules(const std::string& table_path);

// Device models known to the engine, with their size limits
struct DeviceModel {
    std::string name;
    bool pmos;
    Length width_min, length_min;
};

std::map<std::string, DeviceModel> read_models(const std::string& library_path, const Rules& rules);

// Row template written by tech/template.py, in nm
struct Template {
    std::string path;
    std::string text;
    Length height, site_width, grid;
    Length vss_rail_y0, vss_rail_y1, vdd_rail_y0, vdd_rail_y1;
    Length nwell_y0, nwell_y1, nwell_left, nwell_right;
    Length psd_tie_y0, psd_tie_y1, psd_pmos_y0, psd_pmos_y1, psd_left, psd_right;
    Length vss_tie_y0, vss_tie_y1, vdd_tie_y0, vdd_tie_y1;
    Length tie_contact, tie_contact_x0, tie_contact_pitch, vss_contact_y, vdd_contact_y;
    Length track_pitch, track_offset;
    std::map<std::string, std::pair<int, int>> layers;
};

Template read_template(const std::string& path);

// Cell problem
struct Device {
    std::string name, model;
    bool pmos = false;
    Length width = 0, length = 0;
    std::string drain, gate, source;
    int primitive = -1;
};

struct Primitive {
    std::string name, kind;
    std::vector<int> devices;
};

struct KeepApart {
    std::string first, second;
    Length distance;
};

struct Problem {
    std::string text;  // canonical dump, for the cache key
    std::string cell, kit;
    std::vector<std::string> ports;
    std::string power, ground;
    std::set<std::string> nets;  // ports and declared inner nets
    std::vector<Device> devices;
    std::vector<Primitive> primitives;
    std::vector<KeepApart> keep_apart;
    std::vector<std::string> labels;
    std::uint64_t rlimit = 0;
    unsigned seed = 0;
    int max_sites = 0;
    int improvement_steps = 0;
};

Problem read_problem(const std::string& path, const std::map<std::string, DeviceModel>& models, const Rules& rules);

// Row geometry derived from the template and the rules
struct Row {
    Length nmos_bottom, pmos_top, nmos_top_limit, pmos_bottom_limit;
    Length column_offset, activ_end, pitch_contacted, pitch_uncontacted, pitch_break;
    Length pitch_step;  // least pitch of two gates sharing a diffusion whose widths differ
    Length pad, pad_clear_x, trunk_width, strap_width;
    Length trunk_end_gate, strap_keepout, pad_shift;
    Length contact_reach;  // least distance from a gate contact's centre to diffusion
    int track_low, track_high, gate_track_low, gate_track_high, cut_track_gap;
    Length min_trunk, track_pitch, track_offset;
    Length track_y(int track) const { return track_offset + track_pitch * track; }
};

Row derive_row(const Rules& rules, const Template& row_template, const Problem& problem);

// Contacts of one diffusion column
struct Column {
    Length bottom, top;  // first contact bottom, last contact top
    std::vector<Length> centres;
};

Column diffusion_contacts(const Rules& rules, const Row& row, bool pmos, Length width);

// A pin as the channel router sees it
enum class PinKind { nmos_diffusion, pmos_diffusion, gate, supply };

struct Pin {
    std::string net;
    PinKind kind;
    Length x = 0;              // in the frame of its owner
    std::set<int> blocked;     // tracks its contact strap covers whatever it connects to
    bool gate_pmos = false;    // gate pins: the device row the gate serves
    bool pmos = false;         // the row of the device it belongs to
    Length width = 0;          // that device's width
    int primitive = -1;
    Length strap_bottom = 0, strap_top = 0;
};

// Solved primitive in its own frame (gate centres from 0 to width)
struct PlacedDevice {
    int device;
    Length x;
    bool flipped;  // source on the left
};

struct Slot {
    Length x;
    int nmos = -1, pmos = -1;  // device indices
};

struct PrimitiveSolution {
    int primitive;
    Length width;  // from the first to the last gate centre
    std::vector<PlacedDevice> placed;
    std::vector<Slot> slots;
    std::vector<Pin> pins;
    std::map<std::string, int> inner_tracks;  // inner nets routed here
    int breaks;
    Length extent_left[2], extent_right[2];   // activ beyond the edge gates, per row (n, p)
    bool edge_left[2], edge_right[2];         // a device sits in the edge slot of that row
    std::string net_left[2], net_right[2];
    Length width_left[2], width_right[2];
    bool has_row[2];
    bool crossed = false;                     // gates of two nets share a slot
    json stats;
};

struct Trunk {
    int track;
    Length left, right;
};

struct Jumper {
    Length x;
    int from_track, to_track;
};

using Box = std::array<Length, 4>;

// Wires of a routed cell
struct GridRoute {
    std::vector<Box> metal1, metal2, via1;
    std::vector<int> pad_track;      // per pin, gate pins only (else -1)
    std::vector<Length> pad_x;       // per pin, gate pins only
    std::map<std::string, Box> port_boxes;
    std::map<std::string, std::pair<Length, Length>> label_points;
    int jumpers = 0;
    int elements = 0;
    json stats;
};

struct CellSolution {
    Length width;  // cell width, whole sites
    std::vector<Length> origin;
    std::vector<bool> flipped;
    std::vector<Pin> pins;           // cell frame
    GridRoute route;
    int breaks;
    json stats;
};

// Levels, sharing one resource budget
struct Budget;
// crossed_slots: gates of different nets in the two rows may share a slot, each with its own poly
PrimitiveSolution solve_primitive(const Problem& problem, const Rules& rules, const Row& row,
                                  const Template& row_template, Budget& budget, int index, bool crossed_slots = true);
CellSolution solve_cell(const Problem& problem, const Rules& rules, const Row& row, const Template& row_template,
                        Budget& budget, const std::vector<PrimitiveSolution>& primitives);
Length keep_apart_reach(const Row& row, const Rules& rules, const KeepApart& keep, bool first_pmos,
                        Length first_width, bool second_pmos, Length second_width);

// Geometry
json draw(const Problem& problem, const Rules& rules, const Row& row, const Template& row_template,
          const std::vector<PrimitiveSolution>& primitives, const CellSolution& cell);

// Helpers
std::string read_file(const std::string& path);
Length to_nm(double um, Length grid, const std::string& what);
bool is_supply(const Problem& problem, const std::string& net);

}  // namespace knitflop
