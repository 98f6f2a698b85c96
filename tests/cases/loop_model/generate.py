#!/usr/bin/env python3
"""Writes the loop model's test parameter and error files (run from this folder)."""

# A first-order loop: the line delay is linear in vctrl with Kdl = 4 ns/V,
# both pump currents are 20 uA and C is 0.5 pF, so the error shrinks by
# Kdl*Icp/C = 0.16 each cycle. Band b holds T = 2.5 ns at vctrl 0.8 V - 0.15 V*(b - 1).
VCTRL = [0.4 + 0.1 * k for k in range(11)]


def first_order():
    lines = ["# first-order loop with a linear line and equal pump currents",
             "corner test", "vdd_v 1.8", "vmid_v 0.8", "filter_pf 0.5", "line_bias_ns 0 0 0",
             "pump 0.0 20 20", "pump 1.8 20 20", "pulse 0.8 78.125 1.5625", "pulse 0.8 -78.125 -1.5625"]
    for band in range(4):
        for rate in (250, 400, 500):
            for v in VCTRL:
                delay = 2500 + 600 * (band - 1) + 4000 * (v - 0.8)
                lines.append(f"line {band} {rate} {v:.2f} {delay:.1f} 800 0 TTTTTTTTT")
    lines += ["refc_ps 100", "pfd_ps 50 50 100 100 150", "pfd_t_en_ps 350", "pfd_disable_ps 500", "pulse_limit_ns 2.5 0.35"]
    for rate in (250, 500):
        lines.append(f"guard {rate} 0 0")
    lines += ["monitor vin_low 560 540", "monitor vin_high 1060 1040", "monitor vout_low 460 440",
              "monitor vout_high 1160 1140", "monitor_delay_ns 30", "preset 0 30", "preset 1.8 40",
              "detector 250 10.5 10.9 3 100", "detector 400 10.5 10.9 3 100",
              "detector 500 10.5 10.9 4 100", "backstop 250 21", "backstop 400 21", "divider_ps 150",
              "gate_ps 150 900 250", "gate_edges 2"]
    return lines


def write(name, lines):
    with open(name, "w") as out:
        out.write("\n".join(lines) + "\n")


base = first_order()
write("first_order.txt", base)
write("garbled_number.txt", [line.replace("filter_pf 0.5", "filter_pf 0.5e") for line in base])
write("unknown_keyword.txt", base + ["filter_nf 0.5"])
write("missing_line.txt", [line for line in base if not line.startswith("filter_pf")])
write("field_count.txt", [line.replace("pump 1.8 20 20", "pump 1.8 20") for line in base])
write("bad_taps.txt", [line.replace("1.40 4900.0 800 0 TTTTTTTTT", "1.40 4900.0 800 0 TTTTXTTTT") for line in base])
write("missing_band.txt", [line for line in base if not line.startswith("line 3 500")])
write("truncated.txt", base[:len(base) // 2])

# what a phase step near lock reads, as the agreement bench writes it
STEP_ONLY = ("refc_ps", "guard", "monitor", "preset", "detector", "divider_ps", "gate_ps", "gate_edges", "backstop")
write("step_only.txt", [line for line in base if not line.startswith(STEP_ONLY)])

# error sequences for the agreement metric
write("errors_good.txt", [f"{k} {-300 * 0.84 ** k:.3f}" for k in range(70)])
write("errors_garbled.txt", [f"{k} {-300 * 0.84 ** k:.3f}" for k in range(30)] + ["30 -2.1.5"])
write("errors_gap.txt", [f"{k} {-300 * 0.84 ** k:.3f}" for k in range(30) if k != 12])
write("errors_short.txt", [f"{k} {-300 * 0.84 ** k:.3f}" for k in range(40)])
