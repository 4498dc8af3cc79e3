#include <algorithm>
#include <iostream>
#include <stdexcept>

#include "row_cell.hpp"

namespace cells {

namespace layers = geom::layers;

namespace {

constexpr Coord starved_width = 150;  // MN1, MP3 and the long nMOS
constexpr Coord input_width = 300;    // MP1
constexpr Coord output_nmos = 300, output_pmos = 450;
constexpr Coord lane_x = level(4);
constexpr Coord pin_half = via_side;  // A and Y take a Via1 anywhere
constexpr Coord pin_a_bottom = level(1) + wire_half + rules::M1_b;
constexpr Coord pin_a_top = lane_x - wire_half - rules::M1_b;
constexpr Coord contact_a = pin_a_bottom + rules::M1_c1 + rules::Cnt_a / 2;

// MNL's gate contact sits just above its Activ, Cnt.e clear, and A crosses over it in poly.
constexpr Coord contact_long = nmos_activ_bottom + starved_width + rules::Cnt_e + rules::Cnt_a / 2;
constexpr Coord poly_a = contact_a;
static_assert(poly_a - gate_half >= contact_long + poly_pad / 2 + rules::Gat_b);

}  // namespace

std::unique_ptr<Cell> build_elv_dly(const std::string& name, Coord length, bool dump) {
  auto result = std::make_unique<Cell>(name);
  Cell& cell = *result;
  Draw draw{cell};
  Positions x;

  // STARVED STAGE
  // MNL sits on x and MN1 on VSS, so MNL's channel charge slows x and is not shared into it. MP3 pulls s
  // up while A is low, so that the delay does not depend on how long A was low.
  std::vector<Element> starved_n = {contact("VSS_0"), gate("MN1", starved_width), contact("s_n"),
                                    gate("MNL", starved_width, 0, length), contact("x_n")};
  std::vector<Element> starved_p = {contact("VDD_0"), gate("MP3", starved_width), contact("s_p")};
  Placed nmos = draw_chain(cell, {Row::nmos, 120, starved_n});
  x.add(nmos.x);
  x.add(draw_chain(cell, {Row::pmos, 120, starved_p}).x);

  // OUTPUT STAGE, with MP1 on x in the pMOS row only
  std::vector<Element> output_p = {contact("x_p"), gate("MP1", input_width, strap_space),
                                   contact("VDD_a"), gate("MP2", output_pmos), contact("Y_p", strap_space)};
  Coord pmos_left = x.at("x_n") - place_chain({Row::pmos, 0, output_p}).x.at("x_p");
  x.add(draw_chain(cell, {Row::pmos, pmos_left, output_p}).x);
  std::vector<Element> output_n = {contact("VSS_a"), gate("MN2", output_nmos), contact("Y_n", strap_space)};
  Coord nmos_left = x.at("VDD_a") - place_chain({Row::nmos, 0, output_n}).x.at("VSS_a");
  if (nmos_left - contact_activ_half + place_chain({Row::nmos, 0, output_n}).x.at("VSS_a") <
      nmos.right + rules::Act_b)
    throw std::logic_error(name + ": the output nMOS strip is too close to x_n");
  Placed output = draw_chain(cell, {Row::nmos, nmos_left, output_n});
  x.add(output.x);
  for (auto [n, p] : {std::pair{"VSS_0", "VDD_0"}, {"MN1", "MP3"}, {"s_n", "s_p"}, {"x_n", "x_p"},
                      {"VSS_a", "VDD_a"}, {"MN2", "MP2"}, {"Y_n", "Y_p"}})
    if (x.at(n) != x.at(p)) throw std::logic_error(name + ": " + n + " and " + p + " are not in one column");

  Coord width = round_up(output.right + rules::Act_b / 2, site_width);
  if (dump) {
    for (const auto& [element, span] : x.all()) std::cerr << element << " " << span.centre << "\n";
    std::cerr << "width " << width << "\n";
  }
  draw_frame(cell, width);

  // SUPPLIES
  draw.to_vss(x.at("VSS_0"));
  draw.to_vdd(x.at("VDD_0"));
  draw.to_vss(x.at("VSS_a"));
  draw.to_vdd(x.at("VDD_a"));

  // MNL gate on VDD, through Metal1 from a contact just above the gate
  Coord stub = x.at("MNL");
  draw.poly(stub, nmos_activ_bottom + starved_width + rules::Gat_c - 10, contact_long);
  poly_contact(cell, stub, contact_long);
  box(cell, layers::Metal1, stub - wire_half, contact_long - contact_end, stub + wire_half, cell_height);

  // s and x straps
  draw.strap_full(x.at("s_n"));
  draw.strap_full(x.at("x_n"));

  // A: MN1 and MP3 in one column, joined in poly under the s and x straps to MP1, which carries the pin
  gate_column(cell, x.at("MN1"), starved_width, starved_width);
  Coord a_pin = x.at("MP1");
  draw.poly(a_pin, poly_a - gate_half, pmos_activ_top - input_width - rules::Gat_c + 10);
  box(cell, layers::GatPoly, x.at("MN1") - gate_half, poly_a - gate_half, a_pin + gate_half, poly_a + gate_half);
  poly_contact(cell, a_pin, contact_a);
  cell.pin(layers::Metal1, {a_pin - pin_half, pin_a_bottom, a_pin + pin_half, pin_a_top}, "A");

  // x to the output inverter
  gate_column(cell, x.at("MN2"), output_nmos, output_pmos);
  draw.lane_contact(x.at("MN2"), lane_x);
  draw.lane(x.at("x_n"), x.at("MN2"), lane_x);

  // Y
  cell.pin(layers::Metal1, {x.at("Y_n") - pin_half, nmos_contact_y - contact_end, x.at("Y_n") + pin_half,
                            pmos_contact_y + contact_end}, "Y");
  check_row_cell(cell);
  return result;
}

}  // namespace cells
