// ----------------------------------------------------------------------------
// control.hpp          Verilated pll_ctrl behind the Logic interface
// ----------------------------------------------------------------------------
#pragma once

#include <memory>

#include "loop.hpp"

namespace pll {

std::unique_ptr<Logic> make_control_logic();

}  // namespace pll
