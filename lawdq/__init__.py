"""lawdq: DQ read path of an LPDDR5X-style PHY on ASAP7."""
