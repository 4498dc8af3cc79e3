#include "registry.hpp"

#include <map>

#include "elv_bkfa.hpp"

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

}  // namespace

const std::vector<CellEntry>& registry() {
  static const std::vector<CellEntry> cells = {
      {"elv_bkfa", build_elv_bkfa,
       slice_pins({{"SI", input}, {"CI", input}, {"A", input}, {"KI", input}, {"CE", input}, {"SE", input},
                   {"M", input}, {"MB", input}, {"SO", output}, {"CO", output}, {"KO", output}})},
  };
  return cells;
}

const CellEntry* find_cell(const std::string& name) {
  for (const CellEntry& entry : registry())
    if (entry.name == name) return &entry;
  return nullptr;
}

}  // namespace cells
