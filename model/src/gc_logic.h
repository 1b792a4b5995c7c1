// The Verilated loop logic
#pragma once

#include <memory>

#include "logic.h"

namespace gcmodel {

// gc_logic from rtl/, Verilated, starting from its asynchronous reset
std::unique_ptr<Logic> make_gc_logic();

}  // namespace gcmodel
