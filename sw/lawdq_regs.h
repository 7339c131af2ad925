/* lawdq register map, training steps and error codes */
#ifndef LAWDQ_REGS_H
#define LAWDQ_REGS_H

#define LAWDQ_BITS 8

/* word addresses */
#define LAWDQ_CTRL          0x00u
#define LAWDQ_STATUS        0x01u
#define LAWDQ_CONFIG        0x02u
#define LAWDQ_WINDOW        0x03u
#define LAWDQ_TRAIN_CYCLES  0x04u
#define LAWDQ_SEED          0x05u
#define LAWDQ_CHECK         0x06u
#define LAWDQ_SEED_BIT(i)   (0x08u + (i))
#define LAWDQ_BIT_CODE(i)   (0x10u + (i))
#define LAWDQ_STROBE_CODE   0x18u
#define LAWDQ_QDLY_CODE     0x19u
#define LAWDQ_DQS_TRIM      0x1Au
#define LAWDQ_PD_TRIM       0x1Bu
#define LAWDQ_RX_TRIM(i)    (0x20u + (i))
#define LAWDQ_SA_TRIM(i)    (0x28u + (i))
#define LAWDQ_EDGE_RISE(i)  (0x30u + (i))
#define LAWDQ_EDGE_FALL(i)  (0x38u + (i))
#define LAWDQ_EDGE_PHASE(i) (0x40u + (i))
#define LAWDQ_ERRORS(i)     (0x48u + (i))

/* CTRL */
#define LAWDQ_CTRL_START  (1u << 0)
#define LAWDQ_CTRL_RESUME (1u << 1)
#define LAWDQ_CTRL_ABORT  (1u << 2)
#define LAWDQ_CTRL_READ   (1u << 3)
#define LAWDQ_CTRL_LIVE   (1u << 4)
#define LAWDQ_CTRL_TRACK  (1u << 5)

/* STATUS */
#define LAWDQ_STATUS_BUSY        (1u << 0)
#define LAWDQ_STATUS_DONE        (1u << 1)
#define LAWDQ_STATUS_ERROR       (1u << 2)
#define LAWDQ_STATUS_STEP(s)     (((s) >> 4) & 0xFu)
#define LAWDQ_STATUS_CODE(s)     (((s) >> 8) & 0xFFu)
#define LAWDQ_STATUS_BIT(s)      (((s) >> 16) & 0x7u)
#define LAWDQ_STATUS_PASS(s)     (((s) >> 19) & 0x1u)
#define LAWDQ_STATUS_WARNINGS(s) (((s) >> 24) & 0xFFu)

/* CONFIG and WINDOW fields, and their reset values */
#define LAWDQ_CONFIG_VALUE(burst_len, latency, gap) \
  (((burst_len) & 0xFu) | (((latency) & 0xFFu) << 4) | (((gap) & 0xFFu) << 12))
#define LAWDQ_WINDOW_VALUE(bursts, dead_band, step_limit) \
  (((bursts) & 0xFFu) | (((dead_band) & 0xFFu) << 8) | (((step_limit) & 0xFFu) << 16))
#define LAWDQ_DEFAULT_BURST_LEN    15u
#define LAWDQ_DEFAULT_READ_LATENCY 8u
#define LAWDQ_DEFAULT_READ_GAP     6u
#define LAWDQ_DEFAULT_WINDOW       1u
#define LAWDQ_DEFAULT_DEAD_BAND    4u
#define LAWDQ_DEFAULT_STEP_LIMIT   40u
#define LAWDQ_DEFAULT_SEED         0x7Fu

/* CHECK */
#define LAWDQ_CHECK_WORDS(v)        ((v) & 0xFFFFu)
#define LAWDQ_CHECK_ERROR_WORDS(v)  (((v) >> 16) & 0xFFFFu)

/* SA_TRIM fields, samplers q, qb, e, eb */
#define LAWDQ_SA_FIELD(v, sampler)  (((v) >> (8 * (sampler))) & 0x1Fu)

/* sign-magnitude codes: [5] or [4] is the sign, 1 negative */
#define LAWDQ_TRIM6(v) (((v) & 0x20u) ? -(int)((v) & 0x1Fu) : (int)((v) & 0x1Fu))
#define LAWDQ_TRIM5(v) (((v) & 0x10u) ? -(int)((v) & 0x0Fu) : (int)((v) & 0x0Fu))

/* training steps, STATUS[7:4] */
enum lawdq_step {
  LAWDQ_STEP_IDLE = 0,
  LAWDQ_STEP_WAKE = 1,        /* rx_en, 19 cycles (30 ns) */
  LAWDQ_STEP_SA_TRIM = 2,     /* cal = 1, 5 windows */
  LAWDQ_STEP_QDLY_LOCK = 3,   /* search on pd, 6 windows, a rail is a warning */
  LAWDQ_STEP_DQS_TRIM = 4,    /* e_rise against e_fall, 6 windows of twice the bursts; pass 1 after the rx_dq trims, 4 windows */
  LAWDQ_STEP_QDLY_RELOCK = 5, /* walk until pd toggles, a rail is an error; after each rx_dqs pass */
  LAWDQ_STEP_COARSE = 6,      /* strobe loop, then bits by 4 codes; pass 1 for far-trimmed bits */
  LAWDQ_STEP_RX_TRIM = 7,     /* rising against falling or the share of ones, 6 windows plus rejects and moves; pass 1: 2 tracking windows */
  LAWDQ_STEP_FINE = 8,        /* bits by 1 code with the strobe loop; pass 1: one window after CTRL TRACK */
  LAWDQ_STEP_RECENTRE = 9,    /* mean bit code to 32, strobe loop */
  LAWDQ_STEP_CHECK = 10,      /* 64 words of seeded PRBS7, or one burst after RESUME */
  LAWDQ_STEP_DONE = 11
};

/* error kinds, the low nibble of STATUS[15:8]; the high nibble is the step */
enum lawdq_error_kind {
  LAWDQ_KIND_STEP_LIMIT = 1,     /* more windows than WINDOW[23:16] */
  LAWDQ_KIND_NO_BURST = 2,       /* no burst within the window time-out */
  LAWDQ_KIND_BIT_RAIL = 3,       /* bit code or trim at a rail, a tracked rx trim at +-31, STATUS[18:16] the bit */
  LAWDQ_KIND_NO_TRANSITIONS = 4, /* a bit without transitions in a window */
  LAWDQ_KIND_SATURATED = 5,      /* rx_trim decisions on saturated counts rejected to the limit */
  LAWDQ_KIND_CHECK = 6,          /* PRBS7 errors in the check */
  LAWDQ_KIND_CODE_RAIL = 7,      /* strobe, qdly or dqs code at a rail, or the second dqs search at an end of its range */
  LAWDQ_KIND_ABORT = 15          /* CTRL ABORT while busy */
};

#define LAWDQ_ERROR_CODE(step, kind) ((((unsigned)(step)) << 4) | (unsigned)(kind))

/* warning flags, STATUS[31:24] */
#define LAWDQ_WARN_SA_RAIL   (1u << 0) /* a data sampler (q, qb) trim at its rail */
#define LAWDQ_WARN_LOCK_RAIL (1u << 1) /* the first qdly lock at a rail */
#define LAWDQ_WARN_PD_RAIL   (1u << 2) /* the phase detector trim at its rail */

/* time-outs in 625 MHz cycles; the logic takes a window of 0 as 1 and above 127 as 127,
   and a latency or gap of 0 as 1 */
#define LAWDQ_WAKE_CYCLES 19u
#define LAWDQ_CHECK_WORDS_NEEDED 64u
#define LAWDQ_WINDOW_TIMEOUT(window, latency, burst_len, gap) \
  (((window) + 2u) * ((latency) + ((burst_len) + 1u) / 2u + 4u + (gap) + 8u) + 32u)
#define LAWDQ_CHECK_TIMEOUT(step_limit, window_timeout) ((step_limit) * (window_timeout))

#endif
