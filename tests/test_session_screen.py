from ngspice_session import screen

SINGULAR = "stderr Warning: singular matrix:  check node n.xdut.xldo.xr1.nr1#i1"


def test_a_singular_matrix_alone_is_an_error():
    assert screen([], SINGULAR) == ["Warning: singular matrix:  check node n.xdut.xldo.xr1.nr1#i1"]


def test_gmin_stepping_that_completes_clears_it():
    errors = screen(screen([], SINGULAR), "stderr Note: Starting dynamic gmin stepping")
    assert errors
    assert screen(errors, "stderr Note: Dynamic gmin stepping completed") == []


def test_a_recovered_operating_point_keeps_other_errors():
    errors = screen(screen([], "stderr Error: no such vector v(x)"), SINGULAR)
    assert screen(errors, "stderr Note: Dynamic gmin stepping completed") == ["Error: no such vector v(x)"]


def test_a_later_singular_matrix_counts_again():
    errors = screen(screen(screen([], SINGULAR), "stderr Note: source stepping completed"), SINGULAR)
    assert len(errors) == 1


def test_stdout_and_harmless_lines_are_not_errors():
    assert screen([], "stdout error in the echo of a deck") == []
    assert screen([], "stderr 4 : condition met: stop  when time > 5e-08") == []
    assert screen([], "stderr tran simulation interrupted") == []


def test_a_timestep_too_small_is_an_error():
    assert screen([], "stderr doAnalyses: TRAN:  Timestep too small; time = 1e-6") != []
