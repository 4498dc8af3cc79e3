#pragma once
#include "geom/layers.hpp"
#include "template.hpp"

namespace cells {

// WIRE AND PAD SIZES
constexpr Coord gate_half = rules::Gat_a / 2;
constexpr Coord wire_half = rules::M1_a / 2;
constexpr Coord track_half = rules::Mn_a / 2;
constexpr Coord contact_side = rules::Cnt_a / 2 + rules::M1_c;    // Metal1 beside a contact
constexpr Coord contact_end = rules::Cnt_a / 2 + rules::M1_c1;    // Metal1 end cap over a contact
constexpr Coord via_side = rules::V1_a / 2 + rules::V1_c;         // Metal1 beside a Via1
constexpr Coord via_end = rules::V1_a / 2 + rules::V1_c1;         // Metal1 end cap over a Via1
constexpr Coord via_metal2_end = rules::V1_a / 2 + rules::Mn_c1;  // Metal2 end cap over a Via1
constexpr Coord lone_pad_half_width = 185, lone_pad_half_height = 125;  // M1.d
static_assert(4 * lone_pad_half_width * lone_pad_half_height >= rules::M1_d);

// Drawing helpers bound to one cell, shared by slices and row cells.
struct Draw {
  Cell& cell;

  void poly(Coord x, Coord y0, Coord y1) const {
    box(cell, geom::layers::GatPoly, x - gate_half, y0, x + gate_half, y1);
  }

  // poly contact on a Metal1 lane, with vertical end caps
  void lane_contact(Coord x, Coord y) const {
    poly_contact(cell, x, y);
    centred(cell, geom::layers::Metal1, x, y, rules::M1_a, 2 * contact_end);
  }
  void lane(Coord x0, Coord x1, Coord y) const { metal1(cell, x0, y, x1, y); }

  // Metal1 from a diffusion contact into the band
  void strap_up(Coord x, Coord y) const {
    box(cell, geom::layers::Metal1, x - wire_half, nmos_contact_y - contact_end, x + wire_half, y + wire_half);
  }
  void strap_down(Coord x, Coord y) const {
    box(cell, geom::layers::Metal1, x - wire_half, y - wire_half, x + wire_half, pmos_contact_y + contact_end);
  }
  void strap_full(Coord x) const {
    box(cell, geom::layers::Metal1, x - wire_half, nmos_contact_y - contact_end, x + wire_half,
        pmos_contact_y + contact_end);
  }
  // end caps across the row keep these below the band
  void to_vss(Coord x) const {
    box(cell, geom::layers::Metal1, x - contact_end, 0, x + contact_end, nmos_contact_y + contact_side);
  }
  void to_vdd(Coord x) const {
    box(cell, geom::layers::Metal1, x - contact_end, pmos_contact_y - contact_side, x + contact_end, cell_height);
  }

  // Metal1 pad for a Via1 at (x, y), narrow or wide enough for area on its own
  void via_pad(Coord x, Coord y) const {
    box(cell, geom::layers::Metal1, x - via_side, y - via_end, x + via_side, y + via_end);
  }
  void lone_pad(Coord x, Coord y) const {
    box(cell, geom::layers::Metal1, x - lone_pad_half_width, y - lone_pad_half_height, x + lone_pad_half_width,
        y + lone_pad_half_height);
  }
};

}  // namespace cells
