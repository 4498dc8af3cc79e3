#pragma once
#include <memory>
#include <string>

#include "draw.hpp"

namespace cells {

// Poly of a gate column from the nMOS gate's end cap to the pMOS gate's, both drawn by their chains.
inline void gate_column(Cell& cell, Coord x, Coord nmos_width, Coord pmos_width) {
  constexpr Coord overlap = 10;
  Draw{cell}.poly(x, nmos_activ_bottom + nmos_width + rules::Gat_c - overlap,
                  pmos_activ_top - pmos_width - rules::Gat_c + overlap);
}

// Row cells keep every pin on Metal1, as the kit's cells do.
std::unique_ptr<Cell> build_elv_dly(const std::string& name, Coord length, bool dump);
std::unique_ptr<Cell> build_elv_c2(bool dump);
std::unique_ptr<Cell> build_elv_c2r(bool dump);

}  // namespace cells
