#include <iostream>
#include <stdexcept>

#include "row_cell.hpp"

namespace cells {

namespace layers = geom::layers;

namespace {

constexpr Coord stack_width = 300;  // every device but the output inverter
constexpr Coord output_nmos = 500, output_pmos = 750;

// LANES
// qb runs low and high so that the A, B and Q lanes cross the qb_b column between its two straps. The
// A and B lanes are pins, wide enough for a Via1 anywhere along them, and their contacts take their
// end caps along the lane. Each lane keeps M1.b from the next.
constexpr Coord pin_half = via_side;
constexpr Coord lane_qb_low = level(1);
constexpr Coord lane_a = lane_qb_low + wire_half + rules::M1_b + pin_half;
constexpr Coord lane_b = lane_a + 2 * pin_half + rules::M1_b;
constexpr Coord lane_q = lane_b + pin_half + rules::M1_b + wire_half;
constexpr Coord lane_qb_high = lane_q + 2 * wire_half + rules::M1_b;
static_assert(lane_qb_high + wire_half + rules::M1_b <= pmos_contact_y - contact_side);

// The B lane's end cap reaches back towards the qb_a strap.
constexpr Coord first_gate_space = strap_space + contact_end - wire_half;
constexpr Coord rn_contact = lane_a + rules::M1_c1;  // the RN pin starts M1.b over the low qb lane

// One chain a row. The feedback pull-up and pull-down are split into one Q device a branch, so each
// row is a single strip with the gates in the order B A Q A B Q and qb reached from both sides.
std::vector<Element> strip(char row, bool reset) {
  std::string r(1, row), device = row == 'n' ? "MN" : "MP";
  std::string rail = row == 'n' ? (reset ? "nr" : "VSS") : "VDD";
  std::vector<Element> elements = {
      contact("qb_a_" + r), gate(device + "B1", stack_width, first_gate_space),
      gate(device + "A1", stack_width, uncontacted_space), contact(rail + "_a_" + r), gate(device + "Qa", stack_width),
      gate(device + "A2", stack_width, uncontacted_space), contact("qb_b_" + r), gate(device + "B2", stack_width),
      gate(device + "Qb", stack_width, uncontacted_space), contact(rail + "_b_" + r)};
  if (reset) {
    elements.push_back(gate(device + "R", stack_width));
    elements.push_back(contact((row == 'n' ? "VSS_b_" : "qb_c_") + r));
  } else {
    elements.push_back(gate(device + "O", row == 'n' ? output_nmos : output_pmos));
    elements.push_back(contact("Q_" + r, strap_space));
  }
  return elements;
}

std::vector<Element> output_strip(char row) {
  std::string r(1, row);
  return {contact((row == 'n' ? "VSS_c_" : "VDD_c_") + r), gate(row == 'n' ? "MNO" : "MPO", row == 'n' ? output_nmos : output_pmos),
          contact("Q_" + r, strap_space)};
}

std::unique_ptr<Cell> build(const std::string& name, bool reset, bool dump) {
  auto result = std::make_unique<Cell>(name);
  Cell& cell = *result;
  Draw draw{cell};
  Positions x;

  // DEVICE ROWS
  Placed nmos = draw_chain(cell, {Row::nmos, 120, strip('n', reset)});
  x.add(nmos.x);
  x.add(draw_chain(cell, {Row::pmos, 120, strip('p', reset)}).x);
  Coord right = nmos.right;
  if (reset) {
    Placed output = draw_chain(cell, {Row::nmos, nmos.right + rules::Act_b, output_strip('n')});
    x.add(output.x);
    x.add(draw_chain(cell, {Row::pmos, nmos.right + rules::Act_b, output_strip('p')}).x);
    right = output.right;
  }
  auto column = [&](const std::string& n, const std::string& p) {
    if (x.at(n) != x.at(p)) throw std::logic_error(name + ": " + n + " and " + p + " are not in one column");
    return x.at(n);
  };
  Coord b1 = column("MNB1", "MPB1"), a1 = column("MNA1", "MPA1"), qa = column("MNQa", "MPQa"),
        a2 = column("MNA2", "MPA2"), b2 = column("MNB2", "MPB2"), qb = column("MNQb", "MPQb"),
        out = column("MNO", "MPO"), q = column("Q_n", "Q_p"), qb_a = column("qb_a_n", "qb_a_p"),
        qb_b = column("qb_b_n", "qb_b_p");

  Coord width = round_up(right + rules::Act_b / 2, site_width);
  if (dump) {
    for (const auto& [element, span] : x.all()) std::cerr << element << " " << span.centre << "\n";
    std::cerr << "width " << width << "\n";
  }
  draw_frame(cell, width);

  // SUPPLIES
  for (const char* node : {"VDD_a_p", "VDD_b_p"}) draw.to_vdd(x.at(node));
  if (reset) {
    draw.to_vdd(x.at("VDD_c_p"));
    draw.to_vss(x.at("VSS_b_n"));
    draw.to_vss(x.at("VSS_c_n"));
  } else {
    draw.to_vss(x.at("VSS_a_n"));
    draw.to_vss(x.at("VSS_b_n"));
  }

  // GATE COLUMNS
  for (Coord column_x : {b1, a1, qa, a2, b2, qb}) gate_column(cell, column_x, stack_width, stack_width);
  gate_column(cell, out, output_nmos, output_pmos);

  // qb: full strap at qb_a, half straps at qb_b (and qb_c), both lanes, and the output gate above
  // the wide output nMOS
  draw.strap_full(qb_a);
  draw.strap_up(qb_b, lane_qb_low);
  draw.strap_down(qb_b, lane_qb_high);
  Coord high_end = qb_b;
  if (reset) {
    high_end = x.at("qb_c_p");
    draw.strap_down(high_end, lane_qb_high);
  }
  draw.lane(qb_a, high_end, lane_qb_high);
  draw.lane(qb_a, out, lane_qb_low);
  metal1(cell, out, lane_qb_low, out, lane_a);
  draw.lane_contact(out, lane_a);

  // A and B
  for (Coord column_x : {a1, a2}) poly_contact(cell, column_x, lane_a);
  cell.pin(layers::Metal1, {a1 - contact_end, lane_a - pin_half, a2 + contact_end, lane_a + pin_half}, "A");
  for (Coord column_x : {b1, b2}) poly_contact(cell, column_x, lane_b);
  cell.pin(layers::Metal1, {b1 - contact_end, lane_b - pin_half, b2 + contact_end, lane_b + pin_half}, "B");

  // Q: feedback gates and the output strap
  for (Coord column_x : {qa, qb}) poly_contact(cell, column_x, lane_q);
  box(cell, layers::Metal1, qa - contact_end, lane_q - wire_half, q, lane_q + wire_half);
  cell.pin(layers::Metal1, {q - pin_half, nmos_contact_y - contact_end, q + pin_half, pmos_contact_y + contact_end},
           "Q");

  // RN: reset pair, and nr joined over the qb_b column on Metal2
  if (reset) {
    Coord rn = column("MNR", "MPR");
    gate_column(cell, rn, stack_width, stack_width);
    poly_contact(cell, rn, rn_contact);
    cell.pin(layers::Metal1, {rn - pin_half, lane_qb_low + wire_half + rules::M1_b, rn + pin_half,
                              lane_q - wire_half - rules::M1_b}, "RN");
    for (const char* node : {"nr_a_n", "nr_b_n"}) {
      draw.lone_pad(x.at(node), nmos_contact_y);
      via1(cell, x.at(node), nmos_contact_y);
    }
    box(cell, layers::Metal2, x.at("nr_a_n") - via_metal2_end, nmos_contact_y - track_half,
        x.at("nr_b_n") + via_metal2_end, nmos_contact_y + track_half);
  }
  check_row_cell(cell);
  return result;
}

}  // namespace

std::unique_ptr<Cell> build_elv_c2(bool dump) { return build("elv_c2", false, dump); }
std::unique_ptr<Cell> build_elv_c2r(bool dump) { return build("elv_c2r", true, dump); }

}  // namespace cells
