#pragma once
#include <memory>

#include "template.hpp"

namespace cells {

std::unique_ptr<Cell> build_elv_bkfa(bool dump = false);

}  // namespace cells
