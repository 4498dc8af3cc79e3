#pragma once
#include <string_view>

namespace geom {

struct Layer {
  std::string_view name;
  int layer;
  int datatype;
};

constexpr bool operator==(const Layer& a, const Layer& b) { return a.layer == b.layer && a.datatype == b.datatype; }
constexpr bool operator<(const Layer& a, const Layer& b) {
  return a.layer < b.layer || (a.layer == b.layer && a.datatype < b.datatype);
}

// SG13G2 LAYER MAP (libs.tech/klayout/tech/sg13g2.lyp)
namespace layers {
constexpr Layer Activ{"Activ", 1, 0};
constexpr Layer GatPoly{"GatPoly", 5, 0};
constexpr Layer Cont{"Cont", 6, 0};
constexpr Layer nSD{"nSD", 7, 0};
constexpr Layer Metal1{"Metal1", 8, 0};
constexpr Layer Metal1_pin{"Metal1.pin", 8, 2};
constexpr Layer Metal1_text{"Metal1.text", 8, 25};
constexpr Layer Metal2{"Metal2", 10, 0};
constexpr Layer Metal2_pin{"Metal2.pin", 10, 2};
constexpr Layer Metal2_text{"Metal2.text", 10, 25};
constexpr Layer pSD{"pSD", 14, 0};
constexpr Layer Via1{"Via1", 19, 0};
constexpr Layer Via2{"Via2", 29, 0};
constexpr Layer Metal3{"Metal3", 30, 0};
constexpr Layer Metal3_pin{"Metal3.pin", 30, 2};
constexpr Layer Metal3_text{"Metal3.text", 30, 25};
constexpr Layer NWell{"NWell", 31, 0};
constexpr Layer Via3{"Via3", 49, 0};
constexpr Layer Metal4{"Metal4", 50, 0};
constexpr Layer Metal4_pin{"Metal4.pin", 50, 2};
constexpr Layer Metal4_text{"Metal4.text", 50, 25};
constexpr Layer prBoundary{"prBoundary", 189, 4};

constexpr Layer all[] = {Activ,  GatPoly,     Cont,        nSD,    Metal1, Metal1_pin, Metal1_text, Metal2,
                         Metal2_pin, Metal2_text, pSD,     Via1,   Via2,   Metal3,     Metal3_pin,  Metal3_text,
                         NWell,  Via3,        Metal4,      Metal4_pin, Metal4_text, prBoundary};
}  // namespace layers

// throws std::invalid_argument on a name the kit map does not have
const Layer& layer_by_name(std::string_view name);

// drawing layer -> its pin and text purposes; throws for a layer with no pin purpose
const Layer& pin_of(const Layer& drawing);
const Layer& text_of(const Layer& drawing);

}  // namespace geom
