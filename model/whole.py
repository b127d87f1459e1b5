from model import spice

# PASSES
# Load, output capacitor, periods and the pass whose end state starts it (None: the stored
# fast-range state). The first settles every node, the second measures 50 uA on 100 pF, and
# the others step the load on 10 pF, which settles within the pass.
PASSES = [
    (50e-6, 25e-12, 24, None),
    (50e-6, 100e-12, 6, 0),
    (75e-6, 10e-12, 16, 0),
    (25e-6, 10e-12, 16, 0),
    (10e-6, 10e-12, 12, 3),
]
MEASURED = [1, 2, 3, 4]
STATE = ["n1", "n2", "n3", "g1", "g2", "g3", "g4", "g4_n", "pull_up2", "pull_up2_n", "pull_down2",
         "pull_down2_n", "pull_up3", "pull_up3_n", "pull_down3", "pull_down3_n"]
MIDPOINTS = {"mid3": "xchain_mid3", "xhung2_p": "xhung2_mid_p", "xhung2_n": "xhung2_mid_n",
             "xhung3_p": "xhung3_mid_p", "xhung3_n": "xhung3_mid_n", "xhung4_p": "xhung4_mid_p",
             "xhung4_n": "xhung4_mid_n"}


def state_nets():
    """Each stored parameter and the net it comes from."""
    nets = {"vout": "vout"}
    nets.update({name: f"xdut.xcore.{name}" for name in STATE})
    nets.update({name: f"xdut.xcore.{net}" for name, net in MIDPOINTS.items()})
    return nets


def control():
    """One block a pass: set its conditions and start, run it, measure it and keep its end state."""
    nets = state_nets()
    lines = [".control", "save " + " ".join(f"v({net})" for net in nets.values())]
    for number, (load, cap, periods, start) in enumerate(PASSES):
        lines += [f"* PASS {number}", f"alterparam iload = {load}", f"alterparam cload = {cap}"]
        if start is not None:
            lines += [f"alterparam ic_{name} = $keep{start}_{name}" for name in nets]
        # The first pass starts in the middle of phase B with the clock at zero, the others with
        # the clock a quarter period late, and each ends in the middle of phase B.
        if number == 0:
            end = (periods - 0.25)
        else:
            lines.append("let quarter = period / 4")
            lines.append("alterparam clock_delay = $&quarter")
            end = periods
        lines += ["reset", f"let pass_end = {end} * period", "tran 100p $&pass_end 0 0.5n",
                  f"let pass_end = {end} * period", "let from = pass_end - 2 * period",
                  f"meas tran mean{number} avg v(vout) from=$&from to=$&pass_end",
                  "let from = pass_end - period",
                  f"meas tran last{number} avg v(vout) from=$&from to=$&pass_end",
                  "let last = length(time) - 1"]
        for name, net in nets.items():
            lines += [f"let value = v({net})[last]", f"set keep{number}_{name} = \"$&value\""]
        if number in MEASURED:
            lines += [f"let transistor_vout{number} = mean{number}",
                      f"let transistor_drift{number} = 1000 * (last{number} - mean{number})",
                      f"print transistor_vout{number} transistor_drift{number}"]
        lines.append("rusage time")
    lines.append(".endc")
    return "\n".join(lines) + "\n"


def pump_deck(header, netlist_path, state_files):
    extra = [f".include {path}" for path in state_files]
    body = (spice.DECKS / "pump.sp").read_text() + control()
    return spice.deck("Kohva whole pump, fast range, load steps", header, netlist_path, body, extra)


def results(output):
    """Mean output and drift of each measured pass, by load."""
    names = [f"transistor_vout{number}" for number in MEASURED] + [f"transistor_drift{number}" for number in MEASURED]
    values = spice.figures(output, names)
    return [(PASSES[number][0], PASSES[number][1], values[f"transistor_vout{number}"],
             values[f"transistor_drift{number}"]) for number in MEASURED]
