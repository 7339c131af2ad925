// Verilator harness: 625 MHz clock, register bus and the model's hooks, all times in ps

#include "lawdq_harness.h"

#include <cstdio>
#include <cstdlib>
#include <string>

#include "Vlawdq_bench_top.h"
#include "Vlawdq_bench_top__Dpi.h"
#include "svdpi.h"
#include "verilated.h"

// The channel's sum over slots for the model's add_line: the same terms in the same order as the
// loop written out there, with the index range clipped ahead of the loop instead of inside it.
extern "C" void lawdq_add_slots(const svOpenArrayHandle wave, const svOpenArrayHandle pulse,
                                const svOpenArrayHandle levels, int count, int per_slot, int from, int length,
                                int steps) {
    // svGetArrElemPtr1 takes a real's element size as 0 and gives every element the first one's
    // address, so the arrays are addressed from their first elements here.
    double *sum = static_cast<double *>(svGetArrayPtr(wave));
    const double *first = static_cast<const double *>(svGetArrayPtr(pulse));
    const double *level = static_cast<const double *>(svGetArrayPtr(levels));
    if (!sum || !first || !level || svLow(wave, 1) != 0 || svLow(levels, 1) != 0 || from < svLow(pulse, 1)
        || length - 1 > svHigh(pulse, 1) || steps > svHigh(wave, 1) || count - 1 > svHigh(levels, 1)) {
        std::fprintf(stderr, "harness: lawdq_add_slots got arrays that do not hold the slots asked for\n");
        std::exit(1);
    }
    const double *shape = first - svLow(pulse, 1);
    for (int k = 0; k < count; k++) {
        if (level[k] == 0.0) continue;
        const int offset = k * per_slot;
        const int first = from + offset < 0 ? -offset : from;
        const int last = length - 1 + offset > steps ? steps - offset : length - 1;
        for (int i = first; i <= last; i++) sum[i + offset] += level[k] * shape[i];
    }
}

namespace {

VerilatedContext *context = nullptr;
Vlawdq_bench_top *top = nullptr;
svScope model_scope = nullptr;
svScope top_scope = nullptr;
uint64_t now_ps = 0;

// Run the model's own events up to `until_ps`, then stop there.
void run_until(uint64_t until_ps) {
    for (;;) {
        top->eval();
        if (context->gotFinish()) {
            std::fprintf(stderr, "harness: the model finished at %llu ps\n", (unsigned long long)context->time());
            std::exit(1);
        }
        if (!top->eventsPending()) break;
        uint64_t next = top->nextTimeSlot();
        if (next > until_ps) break;
        context->time(next);
    }
    context->time(until_ps);
}

// One clk period from a falling edge to the next
void tick() {
    run_until(now_ps + LAWDQ_CLK_PS / 2);
    top->clk = 1;
    top->eval();
    run_until(now_ps + LAWDQ_CLK_PS);
    top->clk = 0;
    top->eval();
    now_ps += LAWDQ_CLK_PS;
}

void use_model() {
    if (!top) {
        std::fprintf(stderr, "harness: the model is not open\n");
        std::exit(1);
    }
    svSetScope(model_scope);
}

}  // namespace

extern "C" {

void harness_open(const char *parameter_file, int draw, int seed) {
    std::string file = std::string("+lawdq_params=") + parameter_file;
    std::string draw_arg = "+lawdq_draw=" + std::to_string(draw);
    std::string seed_arg = "+lawdq_seed=" + std::to_string(seed);
    const char *arguments[] = {"lawdq", file.c_str(), draw_arg.c_str(), seed_arg.c_str()};

    context = new VerilatedContext;
    context->commandArgs(4, arguments);
    context->fatalOnError(true);
    top = new Vlawdq_bench_top{context};
    model_scope = svGetScopeFromName("TOP.lawdq_bench_top.analog");
    top_scope = svGetScopeFromName("TOP.lawdq_bench_top");
    if (!model_scope || !top_scope) {
        std::fprintf(stderr, "harness: no model scope TOP.lawdq_bench_top.analog\n");
        std::exit(1);
    }

    // reset for four cycles
    now_ps = 0;
    top->clk = 0;
    top->rst_n = 0;
    top->reg_we = 0;
    top->reg_re = 0;
    top->reg_addr = 0;
    top->reg_wdata = 0;
    for (int cycle = 0; cycle < 4; cycle++) tick();
    top->rst_n = 1;

    // the logic releases its reset through a synchroniser
    for (int cycle = 0; cycle < 8; cycle++) tick();
}

void harness_close(void) {
    if (!top) return;
    top->final();
    delete top;
    delete context;
    top = nullptr;
    context = nullptr;
}

uint64_t harness_time_ps(void) { return now_ps; }

void reg_write(unsigned address, uint32_t data) {
    use_model();
    top->reg_we = 1;
    top->reg_addr = address;
    top->reg_wdata = data;
    tick();
    top->reg_we = 0;
}

uint32_t reg_read(unsigned address) {
    use_model();
    top->reg_re = 1;
    top->reg_addr = address;
    tick();
    top->reg_re = 0;
    return top->reg_rdata;
}

void wait_cycles(unsigned cycles) {
    use_model();
    for (unsigned cycle = 0; cycle < cycles; cycle++) tick();
}

int harness_busy(void) { return top->busy; }
int harness_done(void) { return top->done; }
int harness_error(void) { return top->error; }
int harness_rx_en(void) { return top->rx_en; }

void bench_set_skew_ps(int bit, double ps) { use_model(); model_set_skew_ps(bit, ps); }
double bench_skew_ps(int bit) { use_model(); return model_skew_ps(bit); }
void bench_miss_reads(int after, int count) {
    use_model();
    svSetScope(top_scope);
    bench_top_miss_reads(after, count);
}
int bench_empty_gates(void) {
    use_model();
    svSetScope(top_scope);
    return bench_top_empty_gates();
}
void bench_stick_bit(int bit, int level) { use_model(); model_stick_bit(bit, level); }
void bench_set_rx_offset_mv(int bit, double mv) { use_model(); model_set_rx_offset_mv(bit, mv); }
double bench_rx_trim_mv(int code) { use_model(); return model_rx_trim_mv(code); }
void bench_set_dqs_offset_mv(double mv) { use_model(); model_set_dqs_offset_mv(mv); }
void bench_set_strobe_duty_ps(double ps) { use_model(); model_set_strobe_duty_ps(ps); }
double bench_dqs_offset_mv(void) { use_model(); return model_dqs_offset_mv(); }
unsigned bench_dram_state(int bit) { use_model(); return (unsigned)model_dram_state(bit); }
void bench_set_dram_state(int bit, unsigned state) { use_model(); model_set_dram_state(bit, (int)state); }
double bench_residual_skew_ps(void) { use_model(); return model_residual_skew_ps(); }
double bench_bit_offset_ps(int bit) { use_model(); return model_bit_offset_ps(bit); }
double bench_strobe_duty_ps(void) { use_model(); return model_strobe_duty_ps(); }
double bench_strobe_slope_v_per_ps(void) { use_model(); return model_strobe_slope_v_per_ps(); }
double bench_lock_error_ps(void) { use_model(); return model_lock_error_ps(); }
double bench_quadrature_error_ps(void) { use_model(); return model_quadrature_error_ps(); }
double bench_first_write_after_ps(double after_ps) { use_model(); return model_first_write_after_ps(after_ps); }
double bench_eye_ps(int bit) { use_model(); return model_eye_ps(bit); }
int bench_eye_crossings(void) { use_model(); return model_eye_crossings(); }
const char *bench_corner(void) { use_model(); return model_corner(); }
double bench_dly_ps(int code) { use_model(); return model_dly_ps(code); }
int bench_warnings(void) { use_model(); return model_warnings(); }

}
