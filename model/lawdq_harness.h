/* Verilator harness of the byte: register bus, word clock and the model's bench hooks */
#ifndef LAWDQ_HARNESS_H
#define LAWDQ_HARNESS_H

#include <stdint.h>

#ifdef __cplusplus
extern "C" {
#endif

#define LAWDQ_CLK_PS 1600u

/* set-up; every failure to start is fatal */
void harness_open(const char *parameter_file, int draw, int seed);
void harness_close(void);
uint64_t harness_time_ps(void);

/* register bus, one clk cycle a strobe */
void reg_write(unsigned address, uint32_t data);
uint32_t reg_read(unsigned address);
void wait_cycles(unsigned cycles);

/* status pins of lawdq_top */
int harness_busy(void);
int harness_done(void);
int harness_error(void);
int harness_rx_en(void);

/* bench DRAM and mismatch overrides */
void bench_set_skew_ps(int bit, double ps);
double bench_skew_ps(int bit);
void bench_stick_bit(int bit, int level);
/* the bench DRAM lets `after` reads pass, then misses `count`: their gates open with no data */
void bench_miss_reads(int after, int count);
int bench_empty_gates(void);
void bench_set_rx_offset_mv(int bit, double mv);
double bench_rx_trim_mv(int code);
void bench_set_dqs_offset_mv(double mv);
void bench_set_strobe_duty_ps(double ps);
double bench_dqs_offset_mv(void);
unsigned bench_dram_state(int bit);
void bench_set_dram_state(int bit, unsigned state);

/* figures of the model's last full burst, or of the lane's record for the eye */
double bench_residual_skew_ps(void);
double bench_bit_offset_ps(int bit);
double bench_strobe_duty_ps(void);
double bench_strobe_slope_v_per_ps(void);
double bench_lock_error_ps(void);
double bench_quadrature_error_ps(void);
double bench_first_write_after_ps(double after_ps);
double bench_eye_ps(int bit);
int bench_eye_crossings(void);
const char *bench_corner(void);
double bench_dly_ps(int code);
int bench_warnings(void);

#ifdef __cplusplus
}
#endif

#endif
