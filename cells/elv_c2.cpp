#include <iostream>
#include <stdexcept>

#include "row_cell.hpp"

namespace cells {

namespace layers = geom::layers;

namespace {

constexpr Coord stack_width = 300;  // every device but the output inverter
constexpr Coord output_nmos = 500, output_pmos = 750;

// LANES
// qb runs low and high so that the A, B and Q lanes cross the qb_b column between its two straps.
constexpr Coord lane_qb_low = level(1), lane_a = level(2), lane_b = level(3), lane_q = level(4),
                lane_qb_high = level(5);

// One chain a row. The feedback pull-up and pull-down are split into one Q device a branch, so each
// row is a single strip with the gates in the order B A Q A B Q and qb reached from both sides.
std::vector<Element> strip(char row, bool reset) {
  std::string r(1, row), device = row == 'n' ? "MN" : "MP";
  std::string rail = row == 'n' ? (reset ? "nr" : "VSS") : "VDD";
  std::vector<Element> elements = {
      contact("qb_a_" + r), gate(device + "B1", stack_width, strap_space),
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
  metal1(cell, out, lane_qb_low, out, lane_b);
  draw.lane_contact(out, lane_b);

  // A and B
  draw.lane_contact(a1, lane_a);
  draw.lane_contact(a2, lane_a);
  cell.pin(layers::Metal1, {a1 - wire_half, lane_a - wire_half, a2 + wire_half, lane_a + wire_half}, "A");
  draw.lane_contact(b1, lane_b);
  draw.lane_contact(b2, lane_b);
  cell.pin(layers::Metal1, {b1 - wire_half, lane_b - wire_half, b2 + wire_half, lane_b + wire_half}, "B");

  // Q: feedback gates and the output strap
  draw.lane_contact(qa, lane_q);
  draw.lane_contact(qb, lane_q);
  draw.lane(qa, q, lane_q);
  cell.pin(layers::Metal1, {q - wire_half, nmos_contact_y - contact_end, q + wire_half, pmos_contact_y + contact_end},
           "Q");

  // RN: reset pair, and nr joined over the qb_b column on Metal2
  if (reset) {
    Coord rn = column("MNR", "MPR");
    gate_column(cell, rn, stack_width, stack_width);
    draw.lane_contact(rn, lane_a);
    cell.pin(layers::Metal1, {rn - wire_half, lane_a - contact_end, rn + wire_half, lane_b + contact_end}, "RN");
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
