#pragma once
#include <memory>
#include <string>
#include <vector>

#include "geom/cell.hpp"

namespace cells {

struct CellEntry {
  std::string name;
  std::unique_ptr<geom::Cell> (*build)(bool dump);
  geom::LefOptions lef;
};

// every cell that has a generator, in the order the library lists them
const std::vector<CellEntry>& registry();
const CellEntry* find_cell(const std::string& name);  // nullptr when no generator has that name

}  // namespace cells
