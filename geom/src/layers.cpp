#include "detail.hpp"
#include "geom/layers.hpp"

#include <stdexcept>
#include <string>

namespace geom {

namespace {

const Layer* find(int layer, int datatype) {
  for (const Layer& candidate : layers::all)
    if (candidate.layer == layer && candidate.datatype == datatype) return &candidate;
  return nullptr;
}

}  // namespace

const Layer& layer_by_name(std::string_view name) {
  for (const Layer& candidate : layers::all)
    if (candidate.name == name) return candidate;
  throw std::invalid_argument("unknown layer name '" + std::string(name) + "'");
}

const Layer& pin_of(const Layer& drawing) {
  const Layer* pin = drawing.datatype == 0 ? find(drawing.layer, 2) : nullptr;
  if (!pin) throw std::invalid_argument("layer " + detail::describe(drawing) + " has no pin purpose");
  return *pin;
}

const Layer& text_of(const Layer& drawing) {
  const Layer* text = drawing.datatype == 0 ? find(drawing.layer, 25) : nullptr;
  if (!text) throw std::invalid_argument("layer " + detail::describe(drawing) + " has no text purpose");
  return *text;
}

}  // namespace geom
