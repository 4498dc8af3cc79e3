#pragma once
#include <map>
#include <string>
#include <string_view>
#include <vector>

#include "geom/cell.hpp"
#include "geom/rules.hpp"

namespace cells {

using geom::Cell;
using geom::Coord;
namespace rules = geom::rules;

constexpr Coord round_up(Coord value, Coord step) { return (value + step - 1) / step * step; }

// TEMPLATE
constexpr Coord site_width = 480;
constexpr Coord cell_height = 3780;
constexpr Coord rail_half = 220;
constexpr Coord nwell_bottom = 1750;
constexpr Coord tap_half = 150;
constexpr Coord ntap_bottom = 3630;
constexpr Coord ntap_top = 3930;
constexpr Coord nwell_overhang = rules::NW_e;  // past the ntap strip
constexpr Coord nwell_top = ntap_top + rules::NW_e;
constexpr Coord psd_overhang = 70;
constexpr Coord ptap_psd_half = tap_half + rules::pSD_c1;
constexpr Coord pmos_psd_bottom = 1760;
constexpr Coord pmos_psd_top = ntap_bottom - rules::pSD_d1;
constexpr Coord tap_contact_pitch = site_width;
constexpr Coord tap_contact_first = site_width / 2;  // centre of the first tap contact

// DEVICE ROWS
constexpr Coord contact_activ_half = rules::Cnt_a / 2 + rules::Cnt_c;  // Activ around a contact
constexpr Coord poly_pad = rules::Cnt_a + 2 * rules::Cnt_d;           // GatPoly square of a poly contact
constexpr Coord nmos_activ_bottom = ptap_psd_half + rules::pSD_j;
constexpr Coord pmos_activ_top = pmos_psd_top - rules::pSD_i;
constexpr Coord nmos_contact_y = nmos_activ_bottom + contact_activ_half;
constexpr Coord pmos_contact_y = pmos_activ_top - contact_activ_half;

// METAL2 TRACKS
// CE, SE, M, MB and the carry are fixed for every slice. M and MB sit at the lowest two levels. CE and SE
// split what is left up to the carry track in three equal gaps, because every eval-line edge charges
// the coupling to both neighbours.
constexpr Coord level_pitch = rules::Mn_a + rules::Mn_b;
constexpr Coord level1 = 1065;
constexpr Coord level(int index) { return level1 + (index - 1) * level_pitch; }
constexpr Coord track_n = nmos_contact_y;
constexpr Coord track_p = pmos_contact_y;
constexpr Coord track_m = level(1);
constexpr Coord track_mb = track_m + rules::Cnt_a + 2 * rules::Cnt_d + rules::Gat_b;  // both poly contacts on one mux gate
constexpr Coord eval_gap = (track_p - track_mb) / 3 / rules::grid * rules::grid;
constexpr Coord track_ce = track_mb + eval_gap;
constexpr Coord track_se = track_ce + eval_gap;
constexpr Coord track_carry = track_p;
// Over the VDD rail, Mn.b/2 from the edge, so a mirrored row's copy keeps Mn.b.
constexpr Coord track_top = (cell_height - rules::Mn_b / 2 - rules::Mn_a / 2) / (2 * rules::grid) * (2 * rules::grid);
constexpr Coord metal2_edge_clearance = rules::Mn_b / 2;
static_assert(track_top - track_p >= rules::Mn_a + rules::Mn_b);
static_assert(track_se - track_ce >= rules::Mn_a + rules::Mn_b && track_p - track_se >= rules::Mn_a + rules::Mn_b);

// METAL3 VECTOR TRACKS
// Pin centres within the bit pitch. SO lies beside SI and CO beside CI for the tiler's jogs.
constexpr Coord bit_pitch = 32 * site_width;
constexpr Coord metal3_a = 4060;
constexpr Coord metal3_so = 12230;
constexpr Coord metal3_si = 12960;
constexpr Coord metal3_ci = 13470;
constexpr Coord metal3_co = 14200;
constexpr Coord metal3_pin_width = rules::Mn_a;
constexpr Coord metal3_pin_inset = 420;  // from the top and bottom edges

struct VectorTrack {
  std::string_view net;
  Coord x;
};
constexpr VectorTrack vector_tracks[] = {
    {"A", metal3_a}, {"SO", metal3_so}, {"SI", metal3_si}, {"CI", metal3_ci}, {"CO", metal3_co}};

// Throws std::runtime_error unless M, MB, CE and SE are pins over the full width on their tracks, and
// every other piece of Metal2 keeps Mn.b/2 from the four edges, except KO from the left edge and KI to
// the right edge on the carry track.
void check_row_tracks(const Cell& cell);

// Throws std::runtime_error unless the outline is whole sites by the row height, every pin is on
// Metal1, and every piece of Metal2 keeps Mn.b/2 from the four edges.
void check_row_cell(const Cell& cell);

// check_row_tracks, and the outline one bit pitch wide with every Metal3 pin a vector exactly on its track
void check_bit_slice(const Cell& cell);

// SHAPES
void box(Cell& cell, const geom::Layer& layer, Coord x0, Coord y0, Coord x1, Coord y1);
void centred(Cell& cell, const geom::Layer& layer, Coord x, Coord y, Coord width, Coord height);

// rails, wells, taps and outline of a slice or row cell of the given width
void draw_frame(Cell& cell, Coord width);

// a contact on Activ with no metal
void active_contact(Cell& cell, Coord x, Coord y);
// a contact on a GatPoly pad
void poly_contact(Cell& cell, Coord x, Coord y);
void via1(Cell& cell, Coord x, Coord y);
void via2(Cell& cell, Coord x, Coord y);

// wires between two points on one axis, with square ends of half the width
void metal1(Cell& cell, Coord x0, Coord y0, Coord x1, Coord y1, Coord width = rules::M1_a);
void metal2(Cell& cell, Coord x0, Coord y0, Coord x1, Coord y1, Coord width = rules::Mn_a);

// TRANSISTOR CHAINS
// A chain is one Activ strip, left to right: contacts and gates. Gates that follow each other
// without a contact share an uncontacted node.
struct Element {
  enum Kind { contact, gate } kind;
  std::string name;             // device name for a gate, node name for a contact
  Coord width = 0;              // gate width
  Coord space = 0;              // edge space to the previous element; 0 takes the minimum
  Coord length = rules::Gat_a;  // gate length, a multiple of twice the grid
};

Element contact(const std::string& node, Coord space = 0);
Element gate(const std::string& device, Coord width, Coord space = 0, Coord length = rules::Gat_a);

enum class Row { nmos, pmos };

struct Chain {
  Row row;
  Coord left;  // Activ left edge
  std::vector<Element> elements;
};

// x extent of a placed element, the Cont square of a contact or the GatPoly of a gate
struct Span {
  Coord left = 0, centre = 0, right = 0;
};

// Placed elements by name. at() and span() throw std::out_of_range for a name that no chain placed.
class Positions {
 public:
  void add(const std::string& name, const Span& span);  // throws for a name placed before
  void add(const Positions& other);
  const Span& span(const std::string& name) const;
  Coord at(const std::string& name) const { return span(name).centre; }
  const std::map<std::string, Span>& all() const { return spans_; }

 private:
  std::map<std::string, Span> spans_;
};

struct Placed {
  Positions x;
  Coord right = 0;  // Activ right edge
};

// Draws Activ, diffusion contacts and the gate poly over Activ with its end caps.
Placed draw_chain(Cell& cell, const Chain& chain);
// the same positions, drawing nothing
Placed place_chain(const Chain& chain);

// CHAIN SPACES
// Beyond the minima of Cnt.f (contact to gate) and Gat.b (gate to gate). A gate beside a contact whose
// Metal1 strap crosses the band keeps M1.b between the strap and the Via1 pad on its own poly contact.
constexpr Coord uncontacted_space = poly_pad + rules::Gat_b - rules::Gat_a;  // poly contacts on both gates
constexpr Coord strap_space =
    rules::M1_a / 2 + rules::M1_b + rules::V1_a / 2 + rules::V1_c - rules::Cnt_a / 2 - rules::Gat_a / 2;
constexpr Coord keeper_step_space = rules::Cnt_c + rules::Gat_d;  // Activ steps down to a narrow gate

}  // namespace cells
