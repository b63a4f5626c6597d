from bendiv import report


def test_cpu_time_read_from_a_command_log(tmp_path):
    (tmp_path / "command.log").write_text("band = 9\n# cpu time of this bench's ngspice runs: "
                                          "1234 s in 56 runs\n")
    assert report.command_cpu_seconds(tmp_path) == 1234.0


def test_deck_run_and_unfinished_command_have_no_cpu_time(tmp_path):
    assert report.command_cpu_seconds(tmp_path) is None
    (tmp_path / "command.log").write_text("loop bench failed: no oscillation\n")
    assert report.command_cpu_seconds(tmp_path) is None
