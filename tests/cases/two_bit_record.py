# clock edges at k x 250 ns, samples taken from the edge at 1.0 us as the controller does

PERIOD = 250e-9
FIRST_TAKEN = 4
VDD = 1.2


def write_record(path, decisions, delay_periods=1, stop=3.51e-6, step=2.5e-9, taken=True, garble=False):
    """decisions maps a sample time in s to 0 or 1; other samples decide 0"""
    by_edge = {round(instant / PERIOD): value for instant, value in decisions.items()}
    per_period = round(PERIOD / step)
    rows = []
    for index in range(round(stop / step) + 1):
        edge, phase = divmod(index, per_period)
        high_half = phase < per_period // 2
        clock = VDD if edge >= 1 and high_half else 0.0
        latr = VDD if taken and edge >= FIRST_TAKEN and not high_half else 0.0
        sample = edge - delay_periods
        dout = VDD * by_edge.get(sample, 0) if taken and sample >= FIRST_TAKEN else 0.0
        rows.append(" ".join(f"{value:.6e}" for value in (index * step, clock, latr, dout, 0.0)))

    if garble:
        fields = rows[len(rows) // 2].split()
        rows[len(rows) // 2] = " ".join(fields[:2] + ["1.2x"] + fields[3:])

    path.write_text("time v(clk) v(latr) v(dout) v(wake)\n" + "\n".join(rows) + "\n")
    return path
