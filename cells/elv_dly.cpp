#include <algorithm>
#include <iostream>
#include <stdexcept>

#include "row_cell.hpp"

namespace cells {

namespace layers = geom::layers;

namespace {

constexpr Coord starved_width = 150;  // MN1 and the long nMOS
constexpr Coord input_width = 300;    // MP1
constexpr Coord output_nmos = 300, output_pmos = 450;
constexpr Coord lane_x = level(4);
constexpr Coord pin_half = via_side;  // A and Y take a Via1 anywhere
constexpr Coord pin_a_bottom = level(1) + wire_half + rules::M1_b;
constexpr Coord pin_a_top = lane_x - wire_half - rules::M1_b;
constexpr Coord contact_a = pin_a_bottom + rules::M1_c1 + rules::Cnt_a / 2;  // above the long gate's poly

}  // namespace

std::unique_ptr<Cell> build_elv_dly(const std::string& name, Coord length, bool dump) {
  auto result = std::make_unique<Cell>(name);
  Cell& cell = *result;
  Draw draw{cell};
  Positions x;

  // NMOS ROW
  // MNL sits on x and MN1 on VSS, so MNL's channel charge slows x and is not shared into it.
  Placed nmos = draw_chain(cell, {Row::nmos, 120,
                                  {contact("x_n"), gate("MNL", starved_width, 0, length), gate("MN1", starved_width),
                                   contact("VSS_a"), gate("MN2", output_nmos),
                                   contact("Y_n", strap_space)}});
  x.add(nmos.x);

  // PMOS ROW, MP1 over MN1
  std::vector<Element> pmos_strip = {contact("x_p"), gate("MP1", input_width),
                                     contact("VDD_a", keeper_step_space), gate("MP2", output_pmos),
                                     contact("Y_p", strap_space)};
  Coord pmos_left = x.at("MN1") - place_chain({Row::pmos, 0, pmos_strip}).x.at("MP1");
  x.add(draw_chain(cell, {Row::pmos, pmos_left, pmos_strip}).x);
  for (auto [n, p] : {std::pair{"VSS_a", "VDD_a"}, {"MN2", "MP2"}, {"Y_n", "Y_p"}})
    if (x.at(n) != x.at(p)) throw std::logic_error(name + ": " + n + " and " + p + " are not in one column");

  Coord width = round_up(nmos.right + rules::Act_b / 2, site_width);
  if (dump) {
    for (const auto& [element, span] : x.all()) std::cerr << element << " " << span.centre << "\n";
    std::cerr << "width " << width << "\n";
  }
  draw_frame(cell, width);

  // SUPPLIES
  draw.to_vss(x.at("VSS_a"));
  draw.to_vdd(x.at("VDD_a"));

  // MNL gate on VDD, through a poly stub clear of the pMOS strip
  const Span& long_gate = x.span("MNL");
  Coord stub = std::min({long_gate.centre, x.at("x_p") - contact_side - rules::M1_b - contact_end,
                         x.span("MN1").left - rules::Gat_b - gate_half});
  if (stub - gate_half < long_gate.left) throw std::logic_error(name + ": no room for the MNL stub");
  draw.poly(stub, nmos_activ_bottom + starved_width + rules::Gat_c - 10, pmos_contact_y);
  poly_contact(cell, stub, pmos_contact_y);
  draw.to_vdd(stub);

  // A
  gate_column(cell, x.at("MN1"), starved_width, input_width);
  poly_contact(cell, x.at("MN1"), contact_a);
  cell.pin(layers::Metal1, {x.at("MN1") - pin_half, pin_a_bottom, x.at("MN1") + pin_half, pin_a_top}, "A");

  // x
  draw.strap_up(x.at("x_n"), lane_x);
  draw.strap_down(x.at("x_p"), lane_x);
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
