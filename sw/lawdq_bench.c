/* Logic bench: the training loop closed around the model, one named case at a time */

#define _POSIX_C_SOURCE 200809L

#include <math.h>
#include <stdio.h>
#include <stdlib.h>
#include <string.h>
#include <sys/wait.h>
#include <unistd.h>

#include "lawdq_harness.h"
#include "lawdq_sw.h"

#define TRAIN_TIMEOUT_CYCLES 12500u
#define TRAIN_TIMEOUT_WINDOWS 100u
#define MEAN_DRAWS 8
#define SEED 1
#define RESIDUAL_SKEW_MAX_PS 4.0

static const char *parameter_file;
static char scratch[4096];

static int check(int holds, const char *what) {
    if (!holds) printf("  not met: %s\n", what);
    return holds;
}

/* 20 us, or 100 windows where slow reads make a window long */
static uint32_t train_timeout(const struct lawdq_config *config) {
    uint32_t windows = TRAIN_TIMEOUT_WINDOWS * lawdq_window_timeout(config);
    return windows > TRAIN_TIMEOUT_CYCLES ? windows : TRAIN_TIMEOUT_CYCLES;
}

static int train_on(const struct lawdq_config *config, struct lawdq_state *state) {
    lawdq_configure(config);
    lawdq_seed_from_dram();
    return lawdq_command(LAWDQ_CTRL_START, train_timeout(config), state);
}

static int train(int draw, const struct lawdq_config *config, struct lawdq_state *state) {
    harness_open(parameter_file, draw, SEED);
    return train_on(config, state);
}

static int trained_clean(const struct lawdq_state *state, int ok) {
    int pass = check(ok, "training ends done without error");
    pass &= check(lawdq_railed_codes(state) == 0, "no code at a rail");
    pass &= check(lawdq_railed_trims(state) == 0, "no trim at a rail");
    pass &= check(LAWDQ_CHECK_WORDS(state->check) >= LAWDQ_CHECK_WORDS_NEEDED &&
                      LAWDQ_CHECK_ERROR_WORDS(state->check) == 0,
                  "64 checked words without error");
    pass &= check(bench_warnings() == 0, "no model warnings");
    if (state->error) {
        printf("  ");
        lawdq_print_error(stdout, state);
    }
    return pass;
}

// cases

static int normal_training(void) {
    struct lawdq_config config;
    struct lawdq_state state;
    lawdq_default_config(&config);
    int pass = trained_clean(&state, train(0, &config, &state));
    lawdq_print_table(stdout, &state);
    printf("  train_us = %.4f\n", state.train_cycles * LAWDQ_CLK_NS / 1000.0);
    return pass;
}

static int bursts(unsigned length, unsigned gap) {
    struct lawdq_config config;
    struct lawdq_state state;
    lawdq_default_config(&config);
    config.burst_len = length / 8 - 1;
    config.read_gap = gap;
    config.window = 128 / length;
    int pass = trained_clean(&state, train(0, &config, &state));
    printf("  BL%u, gap %u: train_us = %.4f, checked words %u\n", length, gap,
           state.train_cycles * LAWDQ_CLK_NS / 1000.0, LAWDQ_CHECK_WORDS(state.check));
    return pass;
}

static int bl128_back_to_back(void) { return bursts(128, 0); }
static int bl16_back_to_back(void) { return bursts(16, 0); }
static int bl128_gapped(void) { return bursts(128, 40); }
static int bl16_gapped(void) { return bursts(16, 40); }

/* After training, check reads of alternating length and gap, each seeded afresh */
static int mixed_reads(void) {
    static const unsigned lengths[] = {16, 128, 16, 16, 128, 128};
    static const unsigned gaps[] = {0, 0, 40, 0, 40, 0};
    struct lawdq_config config;
    struct lawdq_state state;
    lawdq_default_config(&config);
    int pass = trained_clean(&state, train(0, &config, &state));
    for (unsigned read = 0; read < sizeof lengths / sizeof lengths[0]; read++) {
        config.burst_len = lengths[read] / 8 - 1;
        config.read_gap = gaps[read];
        lawdq_configure(&config);
        lawdq_seed_from_dram();
        int ok = lawdq_command(LAWDQ_CTRL_RESUME, LAWDQ_RESUME_TIMEOUT_CYCLES, &state);
        printf("  resume read %u: BL%u, gap %u, checked words %u, words with errors %u\n", read, lengths[read],
               gaps[read], LAWDQ_CHECK_WORDS(state.check), LAWDQ_CHECK_ERROR_WORDS(state.check));
        pass &= check(ok && LAWDQ_CHECK_WORDS(state.check) > 0 && LAWDQ_CHECK_ERROR_WORDS(state.check) == 0,
                      "resume check without error");
    }
    pass &= check(bench_warnings() == 0, "no model warnings");
    return pass;
}

static int mean_code(void) {
    struct lawdq_config config;
    struct lawdq_state state;
    int pass = 1;
    lawdq_default_config(&config);
    for (int draw = 1; draw <= MEAN_DRAWS; draw++) {
        int ok = trained_clean(&state, train(draw, &config, &state));
        double mean = lawdq_mean_code(&state);
        struct lawdq_state read;
        ok &= check(lawdq_read_at_kept_codes(&read), "the read at the trained codes ends clean");
        printf("  draw %d: mean code %.3f, strobe code %u, residual skew %.3f ps\n", draw, mean, state.strobe_code,
               bench_residual_skew_ps());
        pass &= ok && check(fabs(mean - 32.0) <= 1.0, "mean bit code within one step of 32");
        harness_close();
    }
    return pass;
}

/* One bit 23 ps behind the others: its code must end 23 ps of delay below theirs, and below where
 * it trains without the skew. We read its lag after a first training, because at reset codes dq_d
 * sits about 20 ps behind the edge samplers and a late bit's crossings would be timed against the
 * wrong edge. */
static void read_offsets(double *offsets) {
    struct lawdq_state read;
    lawdq_read_at_kept_codes(&read);
    for (int bit = 0; bit < LAWDQ_BITS; bit++) offsets[bit] = bench_bit_offset_ps(bit);
}

static int late_bit(void) {
    struct lawdq_config config;
    struct lawdq_state aligned, state;
    double before[LAWDQ_BITS], after[LAWDQ_BITS];
    const int late = 3;
    lawdq_default_config(&config);
    harness_open(parameter_file, 0, SEED);
    for (int bit = 0; bit < LAWDQ_BITS; bit++) bench_set_skew_ps(bit, 0.0);
    int pass = trained_clean(&aligned, train_on(&config, &aligned));

    // the model's own offsets at the trained codes must show the 23 ps
    read_offsets(before);
    bench_set_skew_ps(late, 23.0);
    read_offsets(after);
    double behind = after[late] - before[late];
    for (int bit = 0; bit < LAWDQ_BITS; bit++)
        if (bit != late) behind -= (after[bit] - before[bit]) / (LAWDQ_BITS - 1);
    printf("  at trained codes bit %d lags the others' mean by %.2f ps more with the skew\n", late, behind);
    pass &= check(fabs(behind - 23.0) <= 3.0, "the model shows the bit 23 +- 3 ps late at trained codes");

    // from START, so from reset codes and trims
    pass &= trained_clean(&state, train_on(&config, &state));
    double pulled = 0.0;
    double apart = 0.0;
    for (int bit = 0; bit < LAWDQ_BITS; bit++) {
        double less = bench_dly_ps((int)aligned.bit_code[bit]) - bench_dly_ps((int)state.bit_code[bit]);
        if (bit == late) {
            pulled += less;
        } else {
            pulled -= less / (LAWDQ_BITS - 1);
            apart += bench_dly_ps((int)state.bit_code[bit]) / (LAWDQ_BITS - 1);
        }
    }
    apart -= bench_dly_ps((int)state.bit_code[late]);
    printf("  bit %d code %u (%u without the skew), rx_trim %+d, %.2f ps less delay than without the skew"
           " against the others, %.2f ps below the others' mean\n",
           late, state.bit_code[late], aligned.bit_code[late], state.rx_trim[late], pulled, apart);
    pass &= check(fabs(pulled - 23.0) <= 3.0, "the late bit gets 23 +- 3 ps less delay than without the skew");
    pass &= check(fabs(apart - 23.0) <= 3.0, "the late bit ends 23 +- 3 ps of delay below the others' mean");
    return pass;
}

/* A 12 ps strobe duty error before the rx_dqs trim, from an rx_dqs offset */
static int strobe_duty(void) {
    struct lawdq_config config;
    struct lawdq_state state;
    lawdq_default_config(&config);
    harness_open(parameter_file, 0, SEED);
    bench_set_strobe_duty_ps(12.0);
    lawdq_configure(&config);

    // one read at reset codes shows the duty error before the trim
    lawdq_read_at_kept_codes(&state);
    double before = bench_strobe_duty_ps();
    lawdq_seed_from_dram();
    int pass = trained_clean(&state, lawdq_command(LAWDQ_CTRL_START, train_timeout(&config), &state));
    struct lawdq_state read;
    pass &= check(lawdq_read_at_kept_codes(&read), "the read at the trained codes ends clean");
    double after = bench_strobe_duty_ps();
    double quadrature = bench_quadrature_error_ps();
    printf("  duty error before %.3f ps, after %.3f ps (dqs_trim %+d), quadrature error %.3f ps, qdly code %u\n",
           before, after, state.dqs_trim, quadrature, state.qdly_code);
    pass &= check(fabs(before - 12.0) <= 2.0, "the duty error before the trim is 12 +- 2 ps");
    pass &= check(fabs(after) <= 2.0, "the duty error after the trim is within 2 ps");
    pass &= check(fabs(quadrature) <= 3.0, "clk_q within 3 ps of the middle of clk_e and clk_eb");
    return pass;
}

/* Two receivers at 3 sigma of offset, +100 and -100 mV: each trim must take up its own
 * offset to within 15 mV, which is about 4 ps of duty error at the pad's slope */
static int receiver_offsets(void) {
    static const int bits[] = {4, 1};
    static const double offsets_mv[] = {100.0, -100.0};
    struct lawdq_config config;
    struct lawdq_state state;
    lawdq_default_config(&config);
    harness_open(parameter_file, 0, SEED);
    for (int index = 0; index < 2; index++) bench_set_rx_offset_mv(bits[index], offsets_mv[index]);
    int pass = trained_clean(&state, train_on(&config, &state));
    for (int index = 0; index < 2; index++) {
        int bit = bits[index];
        double left = offsets_mv[index] + bench_rx_trim_mv(state.rx_trim[bit]);
        printf("  bit %d: offset %+.1f mV, rx_trim %+d, left %+.1f mV\n", bit, offsets_mv[index], state.rx_trim[bit], left);
        pass &= check(fabs(left) <= 15.0, "the trim takes up the offset to within 15 mV");
    }
    return pass;
}

/* The parameter file open for reading and a scratch copy named after the case open for
 * writing; the copy's name is left in scratch */
static int open_scratch(const char *name, FILE **in, FILE **out) {
    const char *folder = getenv("TMPDIR") ? getenv("TMPDIR") : "/tmp";
    snprintf(scratch, sizeof scratch, "%s/lawdq_bench_params.%s.%d.txt", folder, name, (int)getpid());
    *in = fopen(parameter_file, "r");
    *out = fopen(scratch, "w");
    if (*in && *out) return 1;
    if (*in) fclose(*in);
    if (*out) fclose(*out);
    return check(0, "scratch parameter file written");
}

/* A copy of the parameter file with line `draw` of the named draw_* sets (every set when names
 * is NULL) scaled by `scale`, written to a scratch file whose name is returned */
static const char *scaled_draw(const char *name, int draw, const char *const *names, double scale) {
    static char line[1 << 17];
    const char *sets[32];
    int seen[32] = {0};
    int set_count = 0;
    int changed = 0;
    FILE *in, *out;
    if (!open_scratch(name, &in, &out)) return NULL;
    while (fgets(line, sizeof line, in)) {
        size_t length = strcspn(line, " \t\n");
        int set = -1;
        int wanted = !names;
        if (length > 5 && !strncmp(line, "draw_", 5)) {
            for (int index = 0; index < set_count; index++)
                if (strlen(sets[index]) == length && !strncmp(sets[index], line, length)) set = index;
            if (set < 0 && set_count < 32) {
                sets[set_count] = strndup(line, length);
                set = set_count++;
            }
            for (int index = 0; names && names[index]; index++)
                wanted |= strlen(names[index]) == length && !strncmp(names[index], line, length);
        }
        if (set >= 0 && seen[set]++ == draw && wanted) {
            char *cursor = line + length;
            char *end;
            fprintf(out, "%.*s", (int)length, line);
            for (double value = strtod(cursor, &end); end != cursor; value = strtod(cursor, &end)) {
                fprintf(out, " %.9g", value * scale);
                cursor = end;
            }
            fputc('\n', out);
            changed = 1;
        } else {
            fputs(line, out);
        }
    }
    fclose(in);
    fclose(out);
    for (int index = 0; index < set_count; index++) free((void *)sets[index]);
    if (!changed) {
        remove(scratch);
        check(0, "the draw's lines are in the parameter file");
        return NULL;
    }
    return scratch;
}

/* Bits alike, with little skew and matched receivers: at reset codes every bit then counts the
 * same way at both edge samplers, and training must still end clean */
static int bits_alike(const char *name, int draw, const char *const *names, double scale) {
    struct lawdq_config config;
    struct lawdq_state state, read;
    const char *file = scaled_draw(name, draw, names, scale);
    if (!file) return 0;
    lawdq_default_config(&config);
    harness_open(file, draw, SEED);
    int pass = trained_clean(&state, train_on(&config, &state));
    lawdq_print_table(stdout, &state);
    pass &= check(lawdq_read_at_kept_codes(&read), "the read at the trained codes ends clean");
    double residual = bench_residual_skew_ps();
    printf("  draw %d: dqs_trim %+d, strobe code %u, qdly code %u, train_us = %.4f, residual skew %.3f ps\n", draw,
           state.dqs_trim, state.strobe_code, state.qdly_code, state.train_cycles * LAWDQ_CLK_NS / 1000.0, residual);
    pass &= check(residual <= RESIDUAL_SKEW_MAX_PS, "residual skew within 4 ps");
    remove(file);
    return pass;
}

static int bits_alike_no_mismatch(void) { return bits_alike("no_mismatch", 0, NULL, 0.0); }

static int bits_alike_quarter(void) {
    static const char *const names[] = {"draw_skew_ps", "draw_rx_offset_mv", NULL};
    return bits_alike("quarter", 6, names, 0.25);
}

/* Training that cannot succeed must end with the expected error inside the failing step's time-out */
static int must_fail(const unsigned *kinds, unsigned count, int bit, struct lawdq_state *state) {
    struct lawdq_config config;
    int kind_met = 0;
    lawdq_default_config(&config);
    lawdq_configure(&config);
    lawdq_seed_from_dram();
    int ok = lawdq_command(LAWDQ_CTRL_START, train_timeout(&config), state);
    uint32_t timeout = lawdq_step_timeout(&config);
    lawdq_print_table(stdout, state);
    printf("  status 0x%08x: error code 0x%02x at step %u pass %u, bit %u, %u cycles in the step (time-out %u)\n",
           state->status, state->error_code, state->step, state->pass, state->error_bit, state->step_cycles, timeout);
    for (unsigned index = 0; index < count; index++) kind_met |= lawdq_error_kind(state) == kinds[index];
    int pass = check(!ok && state->error && !state->timed_out, "training ends with an error");
    pass &= check(kind_met, "the expected error kind");
    if (lawdq_error_kind(state) == LAWDQ_KIND_CHECK)
        pass &= check(state->bit_errors[bit] > 0, "the check counts errors on the bit");
    else
        pass &= check(state->error_bit == (unsigned)bit, "the error names the bit");
    pass &= check(state->step_cycles <= timeout, "the error comes inside the step's time-out");
    return pass;
}

static int no_transitions(void) {
    static const unsigned kinds[] = {LAWDQ_KIND_NO_TRANSITIONS};
    struct lawdq_state state;
    harness_open(parameter_file, 0, SEED);
    bench_stick_bit(5, 0);
    return must_fail(kinds, 1, 5, &state);
}

/* Bit 2 48 ps behind the byte's mean is past the line's range about mid. Either its code
 * rails, or it settles a UI away and the check fails; both are the error we want. */
static int skew_out_of_range(void) {
    static const unsigned kinds[] = {LAWDQ_KIND_BIT_RAIL, LAWDQ_KIND_CHECK};
    struct lawdq_state state;
    harness_open(parameter_file, 0, SEED);
    for (int bit = 0; bit < LAWDQ_BITS; bit++) bench_set_skew_ps(bit, bit == 2 ? 48.0 : -48.0 / (LAWDQ_BITS - 1));
    return must_fail(kinds, 2, 2, &state);
}

/* A seeded check read at the kept codes after training, which must read clean */
static int checked_after(void) {
    struct lawdq_state read;
    int ok = lawdq_read_at_kept_codes(&read);
    printf("  check read after training: %u words, %u with errors\n", LAWDQ_CHECK_WORDS(read.check),
           LAWDQ_CHECK_ERROR_WORDS(read.check));
    return check(ok && LAWDQ_CHECK_WORDS(read.check) > 0 && LAWDQ_CHECK_ERROR_WORDS(read.check) == 0,
                 "the seeded check after training reads 0 errors");
}

/* A READ before START that the DRAM misses: its gate opens with no data while START arms the
 * checker, and it must not shift the numbers of the training bursts */
static int empty_gate_before_start(void) {
    struct lawdq_config config;
    struct lawdq_state state;
    lawdq_default_config(&config);
    harness_open(parameter_file, 0, SEED);
    lawdq_configure(&config);
    bench_miss_reads(0, 1);
    reg_write(LAWDQ_CTRL, LAWDQ_CTRL_READ);
    wait_cycles(2);
    lawdq_seed_from_dram();
    int pass = trained_clean(&state, lawdq_command(LAWDQ_CTRL_START, train_timeout(&config), &state));
    printf("  train_us = %.4f, gates opened with no data %d\n", state.train_cycles * LAWDQ_CLK_NS / 1000.0,
           bench_empty_gates());
    pass &= check(bench_empty_gates() == 1, "one gate opened with no data");
    pass &= checked_after();
    return pass;
}

/* The 31st and 32nd training reads, about a third of the way through training, missed by the DRAM: their
 * gates open with no data and the windows take the next bursts that carry data */
static int empty_gate_between_windows(void) {
    struct lawdq_config config;
    struct lawdq_state state;
    lawdq_default_config(&config);
    harness_open(parameter_file, 0, SEED);
    bench_miss_reads(30, 2);
    int pass = trained_clean(&state, train_on(&config, &state));
    printf("  train_us = %.4f, gates opened with no data %d\n", state.train_cycles * LAWDQ_CLK_NS / 1000.0,
           bench_empty_gates());
    pass &= check(bench_empty_gates() == 2, "two gates opened with no data");
    pass &= checked_after();
    return pass;
}

/* After a command that ends with LIVE set the reads keep running and the self-synchronising
 * check counts them, and clearing LIVE puts the receivers to sleep and stops the count */
#define LIVE_CYCLES 600u
#define LIVE_WORDS_MIN 200u

static int live_reads_after(void) {
    wait_cycles(LIVE_CYCLES);
    uint32_t first = reg_read(LAWDQ_CHECK);
    wait_cycles(LIVE_CYCLES);
    uint32_t later = reg_read(LAWDQ_CHECK);
    int awake = harness_rx_en();
    reg_write(LAWDQ_CTRL, 0);
    wait_cycles(64);
    uint32_t cleared = reg_read(LAWDQ_CHECK);
    wait_cycles(LIVE_CYCLES);
    uint32_t stopped = reg_read(LAWDQ_CHECK);
    printf("  live reads: %u then %u words, %u with errors; %u words once LIVE is cleared, %u later\n",
           LAWDQ_CHECK_WORDS(first), LAWDQ_CHECK_WORDS(later), LAWDQ_CHECK_ERROR_WORDS(later),
           LAWDQ_CHECK_WORDS(cleared), LAWDQ_CHECK_WORDS(stopped));
    int pass = check(awake, "the receivers stay awake while LIVE is set");
    pass &= check(LAWDQ_CHECK_WORDS(first) > 0 && LAWDQ_CHECK_WORDS(later) >= LAWDQ_CHECK_WORDS(first) + LIVE_WORDS_MIN &&
                      LAWDQ_CHECK_ERROR_WORDS(later) == 0,
                  "the live check counts the reads clean");
    pass &= check(!harness_rx_en(), "the receivers sleep once LIVE is cleared");
    pass &= check(stopped == cleared, "the live count stops with LIVE");
    return pass;
}

static int start_with_live(void) {
    struct lawdq_config config;
    struct lawdq_state state;
    lawdq_default_config(&config);
    harness_open(parameter_file, 0, SEED);
    lawdq_configure(&config);
    lawdq_seed_from_dram();
    int ok = lawdq_command(LAWDQ_CTRL_START | LAWDQ_CTRL_LIVE, train_timeout(&config), &state);
    printf("  START with LIVE: status 0x%08x, train_us = %.4f\n", state.status,
           state.train_cycles * LAWDQ_CLK_NS / 1000.0);
    int pass = check(ok, "START with LIVE ends done without error");
    if (state.error) {
        printf("  ");
        lawdq_print_error(stdout, &state);
    }
    pass &= check(lawdq_railed_codes(&state) == 0 && lawdq_railed_trims(&state) == 0, "no code or trim at a rail");
    pass &= live_reads_after();
    pass &= check(bench_warnings() == 0, "no model warnings");
    return pass;
}

static int resume_with_live(void) {
    struct lawdq_config config;
    struct lawdq_state state, read;
    lawdq_default_config(&config);
    int pass = trained_clean(&state, train(0, &config, &state));
    lawdq_seed_from_dram();
    int ok = lawdq_command(LAWDQ_CTRL_RESUME | LAWDQ_CTRL_LIVE, LAWDQ_RESUME_TIMEOUT_CYCLES, &read);
    printf("  RESUME with LIVE: status 0x%08x, %u cycles\n", read.status, read.train_cycles);
    pass &= check(ok, "RESUME with LIVE ends done without error");
    if (read.error) {
        printf("  ");
        lawdq_print_error(stdout, &read);
    }
    pass &= live_reads_after();
    pass &= check(bench_warnings() == 0, "no model warnings");
    return pass;
}

/* Live reads run on past the 256 numbers of the burst count, and every burst is counted. At
 * the reset read settings a BL128 read takes 18 cycles, so 3000 cycles give about 165 bursts. */
#define LIVE_LONG_CYCLES 3000u
#define LIVE_LONG_WORDS_MIN (8u * 128u + LIVE_WORDS_MIN)

static int live_past_128_bursts(void) {
    struct lawdq_config config;
    struct lawdq_state state;
    lawdq_default_config(&config);
    int pass = trained_clean(&state, train(0, &config, &state));
    reg_write(LAWDQ_CTRL, LAWDQ_CTRL_LIVE);
    wait_cycles(LIVE_LONG_CYCLES);
    reg_write(LAWDQ_CTRL, 0);
    wait_cycles(64);
    uint32_t counted = reg_read(LAWDQ_CHECK);
    printf("  %u cycles of live reads: %u words, %u with errors\n", LIVE_LONG_CYCLES, LAWDQ_CHECK_WORDS(counted),
           LAWDQ_CHECK_ERROR_WORDS(counted));
    pass &= check(LAWDQ_CHECK_WORDS(counted) >= LIVE_LONG_WORDS_MIN && LAWDQ_CHECK_ERROR_WORDS(counted) == 0,
                  "the live check counts every burst past the 128th clean");
    pass &= check(bench_warnings() == 0, "no model warnings");
    return pass;
}

/* Dead band. After training, bit DEAD_BAND_BIT is skewed until one tracking window (CTRL TRACK)
 * reads its imbalance just inside the band, (band - 1) / 64 < |c_i - c| <= band / 64, or just
 * outside it, band / 64 < |c_i - c| <= (band + 1) / 64, with c the pooled imbalance of the
 * byte. The bit must then hold its code inside and move one code toward the byte outside,
 * as the rule gives on the window's own counts, which we read back. */
#define DEAD_BAND_BIT 5
#define DEAD_BAND_TRIES 60

struct band_window {
    double excess; /* 64 |c_i - c| - band */
    int outside;   /* by the rule on the read-back counts */
    int moved;     /* -1, 0 or +1 codes */
    int toward;    /* +1 when the rule asks for more delay (the bit early) */
};

static int band_window(const struct lawdq_config *config, const struct lawdq_state *trained, double skew,
                       struct band_window *window) {
    struct lawdq_state after;
    long long balance_sum = 0, transition_sum = 0;
    for (int bit = 0; bit < LAWDQ_BITS; bit++) reg_write(LAWDQ_BIT_CODE(bit), trained->bit_code[bit]);
    reg_write(LAWDQ_STROBE_CODE, trained->strobe_code);
    bench_set_skew_ps(DEAD_BAND_BIT, skew);
    lawdq_seed_from_dram();
    if (!lawdq_command(LAWDQ_CTRL_TRACK, lawdq_window_timeout(config) + LAWDQ_WAKE_CYCLES + 64, &after))
        return check(0, "the tracking window ends done without error");
    for (int bit = 0; bit < LAWDQ_BITS; bit++) {
        balance_sum += (long long)after.early[bit] - after.late[bit];
        transition_sum += after.early[bit] + after.late[bit];
    }
    long long balance = (long long)after.early[DEAD_BAND_BIT] - after.late[DEAD_BAND_BIT];
    long long transitions = after.early[DEAD_BAND_BIT] + after.late[DEAD_BAND_BIT];
    long long numerator = balance * transition_sum - balance_sum * transitions;
    long long magnitude = numerator < 0 ? -numerator : numerator;
    if (transitions == 0 || transition_sum == 0) return check(0, "the window counts transitions");
    window->outside = magnitude * LAWDQ_DEAD_BAND_UNIT > (long long)config->dead_band * transitions * transition_sum;
    window->excess = (double)magnitude * LAWDQ_DEAD_BAND_UNIT / ((double)transitions * transition_sum) - config->dead_band;
    window->moved = (int)after.bit_code[DEAD_BAND_BIT] - (int)trained->bit_code[DEAD_BAND_BIT];
    window->toward = numerator > 0 ? 1 : -1;
    return 1;
}

static int dead_band(unsigned length, int inside) {
    struct lawdq_config config;
    struct lawdq_state trained;
    struct band_window window;
    lawdq_default_config(&config);
    config.burst_len = length / 8 - 1;
    config.window = 128 / length;
    harness_open(parameter_file, 0, SEED);
    int pass = trained_clean(&trained, train_on(&config, &trained));
    if (!pass) return 0;
    double skew = bench_skew_ps(DEAD_BAND_BIT);
    double step = 0.5;
    double last_excess = 0.0;
    int placed = 0;

    // Walk the bit until its window lands in the interval, halving the step at each overshoot.
    // Moving it the way it already leans from the byte (earlier when the rule asks for more
    // delay) widens |c_i - c|; after training it may lean either way.
    for (int tries = 0; tries < DEAD_BAND_TRIES && !placed; tries++) {
        if (!band_window(&config, &trained, skew, &window)) return 0;
        placed = inside ? window.excess > -1.0 && window.excess <= 0.0 : window.excess > 0.0 && window.excess <= 1.0;
        if (placed) break;
        double target = inside ? -0.5 : 0.5;
        double wider = -window.toward;
        if (tries > 0 && (window.excess - target) * (last_excess - target) < 0.0) step /= 2.0;
        skew += window.excess < target ? wider * step : -wider * step;
        last_excess = window.excess;
    }
    printf("  BL%u, window %u, band %u/64: bit %d at %+.3f ps skew reads 64|c_i - c| - band = %+.3f, %s by the rule,"
           " code moved %+d\n", length, config.window, config.dead_band, DEAD_BAND_BIT, skew, window.excess,
           window.outside ? "outside" : "inside", window.moved);
    pass &= check(placed, inside ? "a window just inside the band" : "a window just outside the band");
    pass &= check(window.outside == !inside, "the rule on the read-back counts agrees with the placement");
    if (window.outside)
        pass &= check(window.moved == window.toward, "outside the band the bit moves one code toward the byte");
    else
        pass &= check(window.moved == 0, "inside the band the bit holds its code");
    return pass;
}

static int dead_band_bl128_inside(void) { return dead_band(128, 1); }
static int dead_band_bl128_outside(void) { return dead_band(128, 0); }
static int dead_band_bl16_inside(void) { return dead_band(16, 1); }
static int dead_band_bl16_outside(void) { return dead_band(16, 0); }

// parameter files the model must refuse

static int refused(const char *name, const char *from, const char *to, int draw) {
    char line[1 << 17];
    int changed = 0;
    FILE *in, *out;
    if (!open_scratch(name, &in, &out)) return 0;
    while (fgets(line, sizeof line, in)) {
        if (!changed && !strncmp(line, from, strlen(from))) {
            fputs(to, out);
            changed = 1;
        } else {
            fputs(line, out);
        }
    }
    fclose(in);
    fclose(out);
    if (!changed) {
        remove(scratch);
        return check(0, "the line to change is in the parameter file");
    }

    fflush(stdout);
    pid_t child = fork();
    if (child == 0) {
        if (!freopen("/dev/null", "w", stdout) || !freopen("/dev/null", "w", stderr)) _exit(0);
        harness_open(scratch, draw, SEED);
        _exit(0);
    }
    int status = 0;
    waitpid(child, &status, 0);
    remove(scratch);
    return check(!(WIFEXITED(status) && WEXITSTATUS(status) == 0), "the model refuses the file");
}

static int params_garbled(void) { return refused("garbled", "vref_v ", "vref_v 0.1S\n", 0); }
static int params_unknown(void) { return refused("unknown", "vref_v ", "vref_v 0.15\nvref_mv 150\n", 0); }
static int params_missing(void) { return refused("missing", "data_delay_fall_ps ", "", 0); }
static int params_short(void) { return refused("short", "dly_table_ps ", "dly_table_ps 78 79.4 80.8\n", 0); }
static int params_draw(void) { return refused("draw", "# ", "# \n", 99); }

// runner: every case in its own process, so a crash or a refusal is that case's failure

struct bench_case {
    const char *name;
    int (*run)(void);
};

static const struct bench_case cases[] = {
    {"normal_training", normal_training},
    {"bursts_bl128_back_to_back", bl128_back_to_back},
    {"bursts_bl16_back_to_back", bl16_back_to_back},
    {"bursts_bl128_gapped", bl128_gapped},
    {"bursts_bl16_gapped", bl16_gapped},
    {"bursts_mixed_reads", mixed_reads},
    {"mean_code_over_draws", mean_code},
    {"bit_23ps_late", late_bit},
    {"strobe_duty_12ps", strobe_duty},
    {"rx_offset_3sigma", receiver_offsets},
    {"bits_alike_draw0_no_mismatch", bits_alike_no_mismatch},
    {"bits_alike_draw6_quarter", bits_alike_quarter},
    {"empty_gate_before_start", empty_gate_before_start},
    {"empty_gate_between_windows", empty_gate_between_windows},
    {"start_with_live", start_with_live},
    {"resume_with_live", resume_with_live},
    {"live_past_128_bursts", live_past_128_bursts},
    {"dead_band_bl128_inside", dead_band_bl128_inside},
    {"dead_band_bl128_outside", dead_band_bl128_outside},
    {"dead_band_bl16_inside", dead_band_bl16_inside},
    {"dead_band_bl16_outside", dead_band_bl16_outside},
    {"fail_no_transitions", no_transitions},
    {"fail_skew_out_of_range", skew_out_of_range},
    {"params_garbled_number", params_garbled},
    {"params_unknown_name", params_unknown},
    {"params_missing_name", params_missing},
    {"params_short_row", params_short},
    {"params_draw_out_of_range", params_draw},
};

int main(int argc, char **argv) {
    int failures = 0;
    const char *only = argc > 2 ? argv[2] : NULL;
    if (argc < 2) {
        fprintf(stderr, "usage: lawdq_bench PARAMETER_FILE [CASE]\n");
        return 2;
    }
    parameter_file = argv[1];

    for (unsigned index = 0; index < sizeof cases / sizeof cases[0]; index++) {
        if (only && strcmp(only, cases[index].name)) continue;
        printf("case %s\n", cases[index].name);
        fflush(stdout);
        pid_t child = fork();
        if (child == 0) {
            int pass = cases[index].run();
            fflush(stdout);
            _exit(pass ? 0 : 1);
        }
        int status = 0;
        waitpid(child, &status, 0);
        int pass = WIFEXITED(status) && WEXITSTATUS(status) == 0;
        if (!WIFEXITED(status) || WEXITSTATUS(status) > 1) printf("  the case could not run (status 0x%x)\n", status);
        printf("case %s: %s\n", cases[index].name, pass ? "pass" : "fail");
        failures += !pass;
    }
    printf("failures = %d\n", failures);
    return failures ? 1 : 0;
}
