#include "elv_bkfa.hpp"

#include <iostream>

#include "geom/layers.hpp"
#include "geom/rules.hpp"

namespace cells {

namespace layers = geom::layers;
namespace rules = geom::rules;

namespace {

// DEVICE WIDTHS
constexpr Coord w_n = 300;         // every nMOS
constexpr Coord w_p = 300;         // precharge, foot and mux pMOS
constexpr Coord w_keeper = 150;    // keepers of the carry and sum nodes
constexpr Coord w_inverter = 450;  // pMOS of the KO and sum inverters

// MIDDLE BAND
constexpr Coord l1 = level(1), l2 = level(2), l3 = level(3), l4 = level(4), l5 = level(5);
constexpr Coord keeper_contact_y = 2890;  // under the narrow keeper Activ, above the band
constexpr Coord jog_bottom = 1400;        // poly crossover of the muxes
constexpr Coord jog_top = jog_bottom + 130;
constexpr Coord nmos_poly_top = nmos_activ_bottom + w_n + rules::Gat_c;
constexpr Coord pmos_poly_bottom = pmos_activ_top - w_p - rules::Gat_c;

// Drawing helpers bound to one cell.
struct Draw {
  Cell& c;

  void poly(Coord x, Coord y0, Coord y1) const { box(c, layers::GatPoly, x - 65, y0, x + 65, y1); }

  // nMOS gate poly up to a contact at y, pMOS gate poly down to it
  void gate_up(Coord x, Coord y) const { poly(x, nmos_poly_top - 10, y); }
  void gate_down(Coord x, Coord y) const { poly(x, y, pmos_poly_bottom + 10); }

  // poly contact with a 0.30 um square of Metal1 and a Via1 to the track at y
  void tap(Coord x, Coord y) const {
    poly_contact(c, x, y);
    centred(c, layers::Metal1, x, y, 300, 300);
    via1(c, x, y);
  }
  // poly contact with a narrow Via1 pad that reaches up (or down) for area
  void tap_narrow(Coord x, Coord y, bool up) const {
    poly_contact(c, x, y);
    box(c, layers::Metal1, x - 105, up ? y - 145 : y - 285, x + 105, up ? y + 285 : y + 145);
    via1(c, x, y);
  }
  // poly contact on a Metal1 lane, with vertical end caps
  void lane_contact(Coord x, Coord y) const {
    poly_contact(c, x, y);
    centred(c, layers::Metal1, x, y, 160, 260);
  }
  void lane(Coord x0, Coord x1, Coord y) const { metal1(c, x0, y, x1, y); }

  // Metal1 from a diffusion contact into the band
  void strap_up(Coord x, Coord y) const { box(c, layers::Metal1, x - 80, nmos_contact_y - 130, x + 80, y + 80); }
  void strap_down(Coord x, Coord y) const { box(c, layers::Metal1, x - 80, y - 80, x + 80, pmos_contact_y + 130); }
  void strap_full(Coord x) const {
    box(c, layers::Metal1, x - 80, nmos_contact_y - 130, x + 80, pmos_contact_y + 130);
  }
  // end caps across the row keep these below the band
  void to_vss(Coord x) const { box(c, layers::Metal1, x - 130, 0, x + 130, nmos_contact_y + 80); }
  void to_vdd(Coord x) const { box(c, layers::Metal1, x - 130, pmos_contact_y - 80, x + 130, cell_height); }

  // Via1 on a diffusion contact, to the Metal2 over the row; a lone pad is wide for its area
  void via_n(Coord x, bool on_strap = false) const {
    if (on_strap)
      box(c, layers::Metal1, x - 105, track_n - 145, x + 105, track_n + 145);
    else
      box(c, layers::Metal1, x - 185, track_n - 125, x + 185, track_n + 125);
    via1(c, x, track_n);
  }
  void via_p(Coord x, bool on_strap = false) const {
    if (on_strap)
      box(c, layers::Metal1, x - 105, track_p - 145, x + 105, track_p + 145);
    else
      box(c, layers::Metal1, x - 185, track_p - 125, x + 185, track_p + 125);
    via1(c, x, track_p);
  }
  // Metal2 square of area for a Via1 and Via2 stack to a Metal3 pin
  void stack_n(Coord x) const {
    via2(c, x, track_n);
    box(c, layers::Metal2, x - 150, track_n - 380, x + 150, track_n + 100);
  }

  void pin3(Coord x, const std::string& net) const {
    c.pin(layers::Metal3, {x - 100, metal3_pin_inset, x + 100, cell_height - metal3_pin_inset}, net);
  }
};

}  // namespace

std::unique_ptr<Cell> build_elv_bkfa(bool dump) {
  auto cell = std::make_unique<Cell>("elv_bkfa");
  Cell& c = *cell;
  Draw d{c};
  std::map<std::string, Coord> x;
  auto keep = [&](const Placed& placed) {
    x.insert(placed.x.begin(), placed.x.end());
    return placed.right;
  };

  // PMOS ROW, LEFT
  // The carry precharge, KO inverter and carry keepers share one strip.
  keep(draw_chain(c, {Row::pmos, 120,
                      {contact("KO_p"), gate("MPIC", w_inverter, strap_space), contact("VDD_a"), gate("MPC1", w_p),
                       gate("MPC2", w_p, 380), contact("xc_p", strap_space), gate("MPKC2", w_keeper),
                       gate("MPKC1", w_keeper), contact("VDD_b")}}));
  Coord keeper_ko = x["xc_p"] + 440;

  // NMOS ROW
  keep(draw_chain(c, {Row::nmos, 120,
                      {contact("KO_n"), gate("MNIC", w_n, strap_space), contact("VSS_a"), gate("MNFC1", w_n),
                       contact("fc_a"), gate("MNFC2", w_n), contact("VSS_b")}}));
  // the first carry gate and its tap keep clear of the carry keepers above
  Coord right = keep(draw_chain(
      c, {Row::nmos, x["xc_p"] + 990 - 405,
          {contact("fc_b"), gate("MNC2", w_n), gate("MNC1", w_n, uncontacted_space), contact("xc_n", strap_space),
           gate("MNC3", w_n, strap_space), contact("nc2_a"), gate("MNC4", w_n), contact("fc_c"), gate("MNC5", w_n),
           contact("nc2_b")}}));
  Coord a_pin = x["nc2_b"] + 400;
  right = keep(draw_chain(
      c, {Row::nmos, a_pin + 355,
          {contact("fs_a"), gate("MNS7", w_n), contact("ns3_a"), gate("MNS6", w_n), contact("fs_b"), gate("MNS5", w_n),
           contact("ns3_b"), gate("MNS4", w_n), contact("xs_n"), gate("MNS1", w_n),
           gate("MNS2", w_n, uncontacted_space), gate("MNS3", w_n, uncontacted_space), contact("fs_c")}}));
  // the gap keeps the A tap clear of the xs strap from the pMOS row
  right = keep(draw_chain(
      c, {Row::nmos, right + 230,
          {contact("fs_d"), gate("MNFS", w_n), contact("VSS_c"), gate("MNIS", w_n), contact("sum_n", strap_space),
           gate("MNMS1", w_n, strap_space), contact("SO_n", strap_space), gate("MNMS2", w_n, strap_space),
           contact("SI_n", strap_space)}}));
  Coord mux_left = right + 210;
  right = keep(draw_chain(c, {Row::nmos, mux_left,
                              {contact("CI_n"), gate("MNMC2", w_n, strap_space), contact("CO_n", strap_space),
                               gate("MNMC1", w_n, strap_space), contact("KI_n", strap_space)}}));
  Coord width = (right + 105 + site_width - 1) / site_width * site_width;

  // PMOS ROW, RIGHT
  // The sum keepers sit between xs and the inverter so that sum reaches its strap without crossing xs.
  std::vector<Element> sum_strip = {
      contact("VDD_c"), gate("MPS1", w_p), contact("xs_p", strap_space), gate("MPKS2", w_keeper),
      gate("MPKS1", w_keeper), contact("VDD_d"), gate("MPIS", w_inverter), contact("sum_p", strap_space),
      gate("MPMS1", w_p, strap_space), contact("SO_p", strap_space), gate("MPMS2", w_p, strap_space),
      contact("SI_p", strap_space)};
  Coord sum_offset = place_chain({Row::pmos, 0, sum_strip}).x.at("sum_p");
  keep(draw_chain(c, {Row::pmos, x["sum_n"] - sum_offset, sum_strip}));
  keep(draw_chain(c, {Row::pmos, mux_left,
                      {contact("CI_p"), gate("MPMC2", w_p, strap_space), contact("CO_p", strap_space),
                       gate("MPMC1", w_p, strap_space), contact("KI_p", strap_space)}}));
  Coord keeper_sum = x["xs_p"] + 440;

  if (dump)
    for (auto& [name, at] : x) std::cerr << name << " " << at << "\n";

  draw_frame(c, width);

  // SUPPLY STRAPS
  for (const char* node : {"VSS_a", "VSS_b", "VSS_c"}) d.to_vss(x[node]);
  for (const char* node : {"VDD_a", "VDD_b", "VDD_c", "VDD_d"}) d.to_vdd(x[node]);

  // KEEPER GATES
  // The two gates of each keeper pair meet in one poly square under their narrow Activ.
  for (Coord k : {keeper_ko, keeper_sum}) {
    poly_contact(c, k, keeper_contact_y);
    box(c, layers::GatPoly, k - 220, keeper_contact_y - 150, k + 220,
        pmos_activ_top - w_keeper - rules::Gat_c + 10);
    box(c, layers::Metal1, k - 105, keeper_contact_y - 145, k + 105, keeper_contact_y + 145);
  }

  // KO: inverter output, carry keepers and the left carry piece
  d.strap_full(x["KO_n"]);
  d.via_p(x["KO_p"], true);
  box(c, layers::Metal1, keeper_ko - 105, keeper_contact_y, keeper_ko + 105, track_p + 145);
  via1(c, keeper_ko, track_p);
  c.pin(layers::Metal2, {0, track_p - 100, keeper_ko + 145, track_p + 100}, "KO");

  // xc: inverter input, precharge node, carry pull-down and the sum block's xc gate
  d.poly(x["MNIC"], nmos_poly_top - 10, pmos_poly_bottom + 10);
  d.lane_contact(x["MNIC"], l1);
  d.strap_down(x["xc_p"], l1);
  d.strap_up(x["xc_n"], l3);
  d.lane(x["MNIC"], x["xc_n"], l1);
  d.gate_up(x["MNS4"], l3);
  d.lane_contact(x["MNS4"], l3);
  d.lane(x["xc_n"], x["MNS4"], l3);

  // CE and SE at the left end
  d.poly(x["MNFC1"], nmos_poly_top - 10, pmos_poly_bottom + 10);
  d.tap(x["MNFC1"], track_ce);
  d.poly(x["MNFC2"], nmos_poly_top - 10, pmos_poly_bottom + 10);
  d.tap_narrow(x["MNFC2"], track_se, true);

  // fc and fs on the Metal2 over the nMOS row
  for (const char* node : {"fc_a", "fc_b", "fc_c", "fs_a", "fs_b", "fs_c", "fs_d"}) d.via_n(x[node]);
  metal2(c, x["fc_a"] - 45, track_n, x["fc_c"] + 45, track_n);
  metal2(c, x["fs_a"] - 45, track_n, x["fs_d"] + 45, track_n);
  box(c, layers::Metal1, x["fs_c"], track_n - 125, x["fs_d"], track_n + 125);

  // nc2 and ns3 on short lanes
  for (const char* node : {"nc2_a", "nc2_b", "ns3_a", "ns3_b", "xs_n"}) d.strap_up(x[node], l1);
  d.lane(x["nc2_a"], x["nc2_b"], l1);
  d.lane(x["ns3_a"], x["ns3_b"], l1);

  // SI: lane at level 4, fed from the Metal2 over the pMOS row
  for (const char* device : {"MNC1", "MNC4", "MNS5", "MNS1"}) {
    d.gate_up(x[device], l4);
    d.lane_contact(x[device], l4);
  }
  d.lane(x["MNC1"], x["MNS1"], l4);
  box(c, layers::Metal1, x["MNS1"] - 80, l4, x["MNS1"] + 80, track_p);
  box(c, layers::Metal1, x["MNS1"] - 105, track_p - 145, x["MNS1"] + 105, track_p + 145);
  via1(c, x["MNS1"], track_p);
  metal2(c, x["MNS1"] - 45, track_p, x["SI_p"] + 45, track_p);
  d.strap_full(x["SI_n"]);
  d.via_p(x["SI_p"], true);
  d.via_n(x["SI_n"], true);
  d.stack_n(x["SI_n"]);
  d.pin3(x["SI_n"], "SI");

  // A: lane at level 2 and a pin between the carry and sum blocks
  for (const char* device : {"MNC3", "MNS7", "MNS3"}) {
    d.gate_up(x[device], l2);
    d.lane_contact(x[device], l2);
  }
  d.lane(x["MNC3"], x["MNS3"], l2);
  box(c, layers::Metal1, a_pin - 105, track_n - 145, a_pin + 105, l2);
  via1(c, a_pin, track_n);
  d.stack_n(a_pin);
  d.pin3(a_pin, "A");

  // CI: every gate taps the Metal2 at level 5
  for (const char* device : {"MNC2", "MNC5", "MNS6", "MNS2"}) {
    d.gate_up(x[device], l5);
    d.tap(x[device], l5);
  }
  metal2(c, x["MNC2"] - 45, l5, x["CI_n"] + 50, l5);
  via2(c, x["CI_n"], l5);
  d.strap_full(x["CI_n"]);
  d.via_n(x["CI_n"], true);
  d.stack_n(x["CI_n"]);
  d.pin3(x["CI_n"], "CI");

  // xs: sum inverter gate on the level 1 lane, pMOS node strapped down to it
  d.poly(x["MNIS"], nmos_poly_top - 10, pmos_poly_bottom + 10);
  d.lane_contact(x["MNIS"], l1);
  d.lane(x["xs_n"], x["MNIS"], l1);
  d.strap_down(x["xs_p"], l1);

  // SE in the sum block, one tap for each row
  d.gate_up(x["MNFS"], l4);
  d.tap(x["MNFS"], track_se);
  d.gate_down(x["MPS1"], l4);
  d.tap_narrow(x["MPS1"], track_se, false);

  // sum: strap, keepers and the mux input
  d.strap_full(x["sum_n"]);
  box(c, layers::Metal1, keeper_sum - 80, l5, keeper_sum + 80, keeper_contact_y);
  d.lane(keeper_sum, x["sum_n"], l5);

  // SO MUX: MB crosses over in poly from MPMS1 to MNMS2, M in Metal1 from MPMS2 down to the M track
  {
    Coord a = x["MNMS1"], b = x["MNMS2"];
    d.gate_up(a, l1);
    d.tap_narrow(a, l1, true);
    d.poly(a, jog_bottom, pmos_poly_bottom + 10);
    box(c, layers::GatPoly, a - 65, jog_bottom, b + 65, jog_top);
    d.poly(b, nmos_poly_top - 10, jog_top);
    d.tap_narrow(a, l3, true);
    d.gate_down(b, l3);
    poly_contact(c, b, l3);
    box(c, layers::Metal1, b - 105, l1 - 145, b + 105, l3 + 145);
    via1(c, b, l1);
  }
  d.strap_full(x["SO_n"]);
  d.via_n(x["SO_n"], true);
  d.stack_n(x["SO_n"]);
  d.pin3(x["SO_n"], "SO");

  // CO MUX: MB crosses over in poly from MNMC2 to MPMC1, M in Metal1 from MPMC2 down to the M track
  {
    Coord a = x["MNMC2"], b = x["MNMC1"];
    d.gate_up(b, l1);
    d.tap_narrow(b, l1, true);
    d.poly(a, nmos_poly_top - 10, jog_top);
    box(c, layers::GatPoly, a - 65, jog_bottom, b + 65, jog_top);
    d.poly(b, jog_bottom, pmos_poly_bottom + 10);
    d.tap_narrow(b, l3, true);
    d.gate_down(a, l3);
    poly_contact(c, a, l3);
    box(c, layers::Metal1, a - 105, l1 - 145, a + 105, l3 + 145);
    via1(c, a, l1);
  }
  d.strap_full(x["CO_n"]);
  d.via_n(x["CO_n"], true);
  d.stack_n(x["CO_n"]);
  d.pin3(x["CO_n"], "CO");

  // KI: strap and the right carry piece
  d.strap_full(x["KI_n"]);
  d.via_p(x["KI_p"], true);
  c.pin(layers::Metal2, {std::min(x["KI_p"] - 145, width - 750), track_p - 100, width, track_p + 100}, "KI");

  // FIXED TRACKS
  c.pin(layers::Metal2, {0, track_m - 100, width, track_m + 100}, "M");
  c.pin(layers::Metal2, {0, track_ce - 100, width, track_ce + 100}, "CE");
  c.pin(layers::Metal2, {0, track_mb - 100, width, track_mb + 100}, "MB");
  c.pin(layers::Metal2, {0, track_se - 100, width, track_se + 100}, "SE");

  if (dump) std::cerr << "width " << width << "\n";
  return cell;
}

}  // namespace cells
