#pragma once
#include <map>
#include <string>
#include <vector>

#include "geom/cell.hpp"

namespace cells {

using geom::Cell;
using geom::Coord;

// TEMPLATE
constexpr Coord site_width = 480;
constexpr Coord cell_height = 3780;
constexpr Coord rail_half = 220;
constexpr Coord nwell_bottom = 1750;
constexpr Coord nwell_top = 4170;
constexpr Coord nwell_overhang = 240;
constexpr Coord tap_half = 150;
constexpr Coord ntap_bottom = 3630;
constexpr Coord ntap_top = 3930;
constexpr Coord psd_overhang = 70;
constexpr Coord ptap_psd_half = 180;
constexpr Coord pmos_psd_bottom = 1760;
constexpr Coord pmos_psd_top = 3600;
constexpr Coord tap_contact_pitch = 480;
constexpr Coord tap_contact_first = 240;  // centre of the first tap contact

// device rows
constexpr Coord nmos_activ_bottom = 480;   // pSD.j from the ptap pSD
constexpr Coord pmos_activ_top = 3300;      // pSD.i inside the pMOS pSD
constexpr Coord nmos_contact_y = 630;
constexpr Coord pmos_contact_y = 3150;

// Metal2 tracks; CE SE M MB and the carry are fixed for every slice
constexpr Coord level_pitch = 410;
constexpr Coord level1 = 1065;
constexpr Coord level(int index) { return level1 + (index - 1) * level_pitch; }
constexpr Coord track_n = 630;   // over the nMOS contacts
constexpr Coord track_p = 3150;  // over the pMOS contacts
constexpr Coord track_m = level(1);
constexpr Coord track_ce = level(2);
constexpr Coord track_mb = level(3);
constexpr Coord track_se = level(4);
constexpr Coord track_carry = track_p;
constexpr Coord metal2_edge_clearance = 105;

// Metal3 pins stop this far inside the top and bottom edges
constexpr Coord metal3_pin_inset = 420;

// SHAPES
void box(Cell& cell, const geom::Layer& layer, Coord x0, Coord y0, Coord x1, Coord y1);
void centred(Cell& cell, const geom::Layer& layer, Coord x, Coord y, Coord width, Coord height);

// rails, wells, taps and outline of a slice or row cell of the given width
void draw_frame(Cell& cell, Coord width);

// a contact on Activ with no metal
void active_contact(Cell& cell, Coord x, Coord y);
// a contact on a 0.30 um GatPoly square
void poly_contact(Cell& cell, Coord x, Coord y);
void via1(Cell& cell, Coord x, Coord y);
void via2(Cell& cell, Coord x, Coord y);

// wires of the minimum width between two points on one axis, with square ends of half the width
void metal1(Cell& cell, Coord x0, Coord y0, Coord x1, Coord y1, Coord width = 160);
void metal2(Cell& cell, Coord x0, Coord y0, Coord x1, Coord y1, Coord width = 200);

// TRANSISTOR CHAINS
// A chain is one Activ strip, left to right: contacts and gates. Gates that follow each other
// without a contact share an uncontacted node.
struct Element {
  enum Kind { contact, gate } kind;
  std::string name;  // device name for a gate, node name for a contact
  Coord width = 0;   // gate width
  Coord space = 0;   // edge space to the previous element; 0 takes the minimum
};

Element contact(const std::string& node, Coord space = 0);
Element gate(const std::string& device, Coord width, Coord space = 0);

enum class Row { nmos, pmos };

struct Chain {
  Row row;
  Coord left;  // Activ left edge
  std::vector<Element> elements;
};

struct Placed {
  std::map<std::string, Coord> x;  // centre of each gate and contact, by name (contacts: "node@index")
  Coord right = 0;                 // Activ right edge
};

// Draws Activ, diffusion contacts and the gate poly over Activ with its end caps.
Placed draw_chain(Cell& cell, const Chain& chain);
// the same positions, drawing nothing
Placed place_chain(const Chain& chain);

constexpr Coord contact_to_gate = 110;       // Cnt.f
constexpr Coord gate_to_gate = 180;          // Gat.b
constexpr Coord uncontacted_space = 350;     // room for a poly contact on each of two neighbouring gates
constexpr Coord strap_space = 220;           // beside a contact whose Metal1 crosses the middle band
constexpr Coord keeper_step_space = 140;     // Activ steps down to a narrow gate between contact and gate
constexpr Coord wide_extension = 230;        // Act.c past a gate wider than a contact

}  // namespace cells
