// The Verilated loop logic
#include "gc_logic.h"

#include "Vgc_logic.h"
#include "verilated.h"

namespace gcmodel {

namespace {

class GcLogic : public Logic {
 public:
  GcLogic() : context_(std::make_unique<VerilatedContext>()), model_(std::make_unique<Vgc_logic>(context_.get())) {
    // Pulse rst_n so that the asynchronous reset sees a falling edge
    model_->rst_n = 1;
    model_->eval();
    model_->rst_n = 0;
    model_->eval();
  }

  ~GcLogic() override { model_->final(); }

  void drive(const LogicInputs& inputs) override {
    model_->clk_ref = inputs.clk_ref;
    model_->rst_n = inputs.rst_n;
    model_->en = inputs.en;
    model_->early = inputs.early;
    model_->fb = inputs.fb;
    model_->psel = inputs.psel;
    model_->penable = inputs.penable;
    model_->pwrite = inputs.pwrite;
    model_->paddr = inputs.paddr & 0x1F;
    model_->pwdata = inputs.pwdata;
    model_->eval();
  }

  LogicOutputs outputs() const override {
    LogicOutputs outputs;
    outputs.band = model_->band;
    outputs.fine = model_->fine;
    outputs.prop_w = model_->prop_w;
    outputs.prop_up = model_->prop_up;
    outputs.msel = model_->msel;
    outputs.swallow = model_->s;
    outputs.locked = model_->locked;
    outputs.cal_fail = model_->cal_fail;
    outputs.range_limit = model_->range_limit;
    outputs.prdata = model_->prdata;
    outputs.pready = model_->pready;
    outputs.pslverr = model_->pslverr;
    return outputs;
  }

  std::uint32_t peek(std::uint32_t address) override {
    // Only the read mux sees the address between edges, so nothing registers
    const auto held = model_->paddr;
    model_->paddr = address & 0x1F;
    model_->eval();
    const std::uint32_t value = model_->prdata;
    model_->paddr = held;
    model_->eval();
    return value;
  }

 private:
  std::unique_ptr<VerilatedContext> context_;
  std::unique_ptr<Vgc_logic> model_;
};

}  // namespace

std::unique_ptr<Logic> make_gc_logic() { return std::make_unique<GcLogic>(); }

}  // namespace gcmodel
