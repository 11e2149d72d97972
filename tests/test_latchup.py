import pytest
import klayout.db as db

from layout.latchup import largest_distance_um, main

# SG13G2 drawing layers, um
ACTIV, CONT, PSD, NWELL = (1, 0), (6, 0), (14, 0), (31, 0)


def write_gds(path, nplus=(), ties=(), wells=(), bare_ties=()):
    """Boxes (x1, y1, x2, y2) of N+ active, contacted substrate ties, n-wells and ties without a contact."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("case")

    def draw(layer, box):
        top.shapes(layout.layer(*layer)).insert(db.DBox(*box))

    for box in nplus:
        draw(ACTIV, box)
    for box in ties:
        draw(ACTIV, box)
        draw(PSD, box)
        x1, y1, x2, y2 = box
        draw(CONT, ((x1 + x2) / 2 - 0.08, (y1 + y2) / 2 - 0.08, (x1 + x2) / 2 + 0.08, (y1 + y2) / 2 + 0.08))
    for box in bare_ties:
        draw(ACTIV, box)
        draw(PSD, box)
    for box in wells:
        draw(NWELL, box)
    layout.write(str(path))
    return path


TIE = (-1, 0, 0, 1)


def test_nplus_25um_from_a_tie_fails(tmp_path, capsys):
    gds = write_gds(tmp_path / "far.gds", nplus=[(24, 0, 25, 1)], ties=[TIE])
    assert largest_distance_um(gds) == pytest.approx(25.0, abs=0.02)
    assert main([str(gds)]) == 1
    assert "fail" in capsys.readouterr().out


def test_nplus_15um_from_a_tie_passes(tmp_path):
    gds = write_gds(tmp_path / "near.gds", nplus=[(14, 0, 15, 1)], ties=[TIE])
    assert largest_distance_um(gds) == pytest.approx(15.0, abs=0.02)
    assert main([str(gds)]) == 0


def test_diagonal_distance_is_euclidean(tmp_path):
    # far corner 12 um right of and 16 um above the tie's corner: 20 um exactly
    gds = write_gds(tmp_path / "diagonal.gds", nplus=[(11, 16, 12, 17)], ties=[TIE])
    assert largest_distance_um(gds) == pytest.approx(20.0, abs=0.02)


def test_every_part_of_a_long_strip_counts(tmp_path):
    # one end touches the 20 um zone around the tie and the other lies 30 um out
    gds = write_gds(tmp_path / "strip.gds", nplus=[(1, 0, 30, 1)], ties=[TIE])
    assert largest_distance_um(gds) == pytest.approx(30.0, abs=0.02)
    assert main([str(gds)]) == 1


@pytest.mark.parametrize("order", ["far_first", "near_first"])
def test_worst_area_found_in_either_order(tmp_path, order):
    near, far = (11, 0, 12, 1), (21, 0, 22, 1)
    boxes = [far, near] if order == "far_first" else [near, far]
    gds = write_gds(tmp_path / f"{order}.gds", nplus=boxes, ties=[TIE])
    assert largest_distance_um(gds) == pytest.approx(22.0, abs=0.02)


def test_nearest_of_two_ties_counts(tmp_path):
    # the left end is 24 um from one tie and 16 um from the other
    gds = write_gds(tmp_path / "two.gds", nplus=[(24, 0, 25, 1)], ties=[(40, 0, 41, 1), TIE])
    assert largest_distance_um(gds) == pytest.approx(16.0, abs=0.02)


def test_nplus_inside_a_well_is_not_counted(tmp_path):
    gds = write_gds(tmp_path / "well.gds", nplus=[(2, 0, 3, 1), (40, 0, 41, 1)], ties=[TIE],
                    wells=[(38, -2, 43, 3)])
    assert largest_distance_um(gds) == pytest.approx(3.0, abs=0.02)


def test_tie_without_contact_is_not_a_tie(tmp_path):
    gds = write_gds(tmp_path / "bare.gds", nplus=[(24, 0, 25, 1)], ties=[TIE], bare_ties=[(26, 0, 27, 1)])
    assert largest_distance_um(gds) == pytest.approx(25.0, abs=0.02)


def test_nplus_with_no_tie_fails(tmp_path):
    gds = write_gds(tmp_path / "untied.gds", nplus=[(0, 0, 1, 1)])
    assert main([str(gds)]) == 1


def test_missing_gds_fails(tmp_path, capsys):
    assert main([str(tmp_path / "absent.gds")]) == 1
    assert "error" in capsys.readouterr().out


def test_garbled_gds_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"not a stream file\n" * 10)
    assert main([str(path)]) == 1


def test_one_bad_file_fails_the_run(tmp_path):
    good = write_gds(tmp_path / "good.gds", nplus=[(2, 0, 3, 1)], ties=[TIE])
    assert main([str(good), str(tmp_path / "absent.gds")]) == 1
    assert main([str(tmp_path / "absent.gds"), str(good)]) == 1
