#include "registry.hpp"

#include <map>

#include "elv_bkfa.hpp"
#include "row_cell.hpp"

namespace cells {

namespace {

const geom::LefPin input{"INPUT", "SIGNAL"};
const geom::LefPin output{"OUTPUT", "SIGNAL"};

// Slices connect by abutment, so their LEF is a block rather than a core cell on CoreSite.
geom::LefOptions slice_pins(std::map<std::string, geom::LefPin> pins) {
  geom::LefOptions options;
  options.macro_class = "BLOCK";
  pins["VDD"] = {"INOUT", "POWER"};
  pins["VSS"] = {"INOUT", "GROUND"};
  options.pins = std::move(pins);
  return options;
}

geom::LefOptions row_pins(std::map<std::string, geom::LefPin> pins) {
  geom::LefOptions options;
  options.macro_class = "CORE";
  options.site = "CoreSite";
  pins["VDD"] = {"INOUT", "POWER"};
  pins["VSS"] = {"INOUT", "GROUND"};
  options.pins = std::move(pins);
  return options;
}

std::unique_ptr<geom::Cell> build_elv_dly_l1(bool dump) { return build_elv_dly("elv_dly_l1", 1000, dump); }
std::unique_ptr<geom::Cell> build_elv_dly_l4(bool dump) { return build_elv_dly("elv_dly_l4", 4000, dump); }

}  // namespace

const std::vector<CellEntry>& registry() {
  static const std::vector<CellEntry> cells = {
      {"elv_bkfa", build_elv_bkfa,
       slice_pins({{"SI", input}, {"CI", input}, {"A", input}, {"KI", input}, {"CE", input}, {"SE", input},
                   {"M", input}, {"MB", input}, {"SO", output}, {"CO", output}, {"KO", output}})},
      {"elv_dly_l1", build_elv_dly_l1, row_pins({{"A", input}, {"Y", output}})},
      {"elv_dly_l4", build_elv_dly_l4, row_pins({{"A", input}, {"Y", output}})},
      {"elv_c2", build_elv_c2, row_pins({{"A", input}, {"B", input}, {"Q", output}})},
      {"elv_c2r", build_elv_c2r, row_pins({{"A", input}, {"B", input}, {"RN", input}, {"Q", output}})},
  };
  return cells;
}

const CellEntry* find_cell(const std::string& name) {
  for (const CellEntry& entry : registry())
    if (entry.name == name) return &entry;
  return nullptr;
}

}  // namespace cells
