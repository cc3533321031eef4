// The Verilated octaphase_ctrl
#pragma once

#include <memory>

#include "controller.hpp"

namespace octaphase {

std::unique_ptr<Controller> make_rtl_controller();

}
