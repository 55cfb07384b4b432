# dqs_rx: one extra mirror made the falling edge 20 ps late

What failed: DQSR fell 20 ps later than it rose (schematic, tt): the pull-down of the
single-ended node goes through one more mirror (XMO2 -> XMN3 -> XMN4) than the pull-up.
Fix: XMN4 1.25 um against XMN3 1 um (1.5 um over-corrected to -21 ps); DCD 2.2 ps at tt,
3.2 ps slow, 5.1 ps fast.
