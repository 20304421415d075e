// d_cosim shim for chusplit_cosim under Verilator.
//
// It does what ngspice's stock shim does for this one wrapper, but keeps the
// Verilator context alive for the whole run (the stock shim frees it at the end
// of its setup) and names the two ports directly, since vlnggen cannot declare
// the 124-bit output.

#include <memory>

#include "verilated.h"
#include "Vlng.h"

#include "ngspice/cmtypes.h"
#include "ngspice/cosim.h"

namespace {

constexpr unsigned int kInputs = 7;     // din[6:0]
constexpr unsigned int kOutputs = 124;  // dout[123:0]

struct Instance {
    std::unique_ptr<VerilatedContext> context;
    std::unique_ptr<Vlng> model;
    unsigned char reported[kOutputs];
};

// d_cosim numbers the bits of a vector from its most significant one
unsigned int input_bit(unsigned int index) { return kInputs - 1 - index; }
unsigned int output_bit(unsigned int index) { return kOutputs - 1 - index; }

void accept_input(struct co_info *info, unsigned int index, Digital_t *value)
{
    auto *instance = static_cast<Instance *>(info->handle);

    // Verilator is two-state, so an unknown input keeps its last value
    if (index >= kInputs || value->state == UNKNOWN)
        return;
    const unsigned int bit = input_bit(index);
    if (value->state == ONE)
        instance->model->din |= static_cast<CData>(1u << bit);
    else
        instance->model->din &= static_cast<CData>(~(1u << bit));
}

void step(struct co_info *info)
{
    auto *instance = static_cast<Instance *>(info->handle);
    instance->model->eval();

    for (unsigned int index = 0; index < kOutputs; ++index) {
        const unsigned int bit = output_bit(index);
        const unsigned char state = (instance->model->dout[bit / 32] >> (bit % 32)) & 1u;
        if (state != instance->reported[index]) {
            Digital_t value = {state ? ONE : ZERO, STRONG};
            instance->reported[index] = state;
            (*info->out_fn)(info, index, &value);
        }
    }
}

void cleanup(struct co_info *info)
{
    delete static_cast<Instance *>(info->handle);
    info->handle = nullptr;
}

}  // namespace

extern "C" void Cosim_setup(struct co_info *info)
{
    auto *instance = new Instance{};
    instance->context = std::make_unique<VerilatedContext>();
    instance->model = std::make_unique<Vlng>(instance->context.get());
    for (auto &state : instance->reported)
        state = 0;

    info->handle = instance;
    info->in_count = kInputs;
    info->out_count = kOutputs;
    info->inout_count = 0;
    info->in_fn = accept_input;
    info->step = step;
    info->cleanup = cleanup;
    info->method = After_input;  // Verilator only moves on new input
}

// Verilator's --exe build wants a main; d_cosim only calls Cosim_setup.
int main()
{
    return 0;
}
