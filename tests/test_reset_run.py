from lentriadc import harness, reset_run, waves


def test_pulse_lies_inside_the_third_conversion():
    start = reset_run.HIT * harness.PERIOD + harness.TRACK + reset_run.PULSE_START
    stop = start + reset_run.PULSE_WIDTH
    assert reset_run.HIT * harness.PERIOD + harness.TRACK < start < stop < (reset_run.HIT + 1) * harness.PERIOD


def test_table_marks_the_conversion_without_eoc():
    found = [waves.Conversion(0.0, 1.0, code, comparisons, 5e-7 if code is not None else float("-inf"))
             for code, comparisons in ((152, 10), (872, 10), (None, 34), (296, 10), (728, 10))]
    text = reset_run.table([0.1, 0.2, 0.3, 0.4, 0.5], found, 4, 1, 2.34e-6, 2.36e-6)
    rows = text.splitlines()[2:]
    assert len(rows) == 5
    assert rows[2].split()[3:] == ["none", "34", "-"]
    assert rows[0].split()[3:] == ["152", "10", "500.0"]
