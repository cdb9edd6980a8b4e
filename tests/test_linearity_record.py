import numpy as np
import pytest

from meas import linearity_record

STEPS = 20


def ramp_lines(edges):
    inputs = np.arange(-2.0, 1026.0, 1.0 / STEPS)
    codes = np.searchsorted(edges, inputs, side="right")
    return "".join(f"{value:.6f} {code}\n" for value, code in zip(inputs, codes))


def edges_with(mid=0.0, wide=None):
    edges = np.arange(1, 1024, dtype=float)
    edges[511] += mid
    if wide is not None:
        edges[wide:] += 0.8
    return edges


def write_sample(folder, name, seed, edges, raw_edges=None, header=True):
    path = folder / name
    path.mkdir()
    if header:
        (path / "header.spice").write_text(f".param mc_mm_switch=1\n.option seed={seed}\n")
    (path / "ramp.txt").write_text(ramp_lines(edges))
    (path / "ramp_raw.txt").write_text(ramp_lines(edges if raw_edges is None else raw_edges))
    return path


@pytest.mark.parametrize("shift", [0.3, -0.2])
def test_mid_edge_reads_its_displacement_and_sign(tmp_path, shift):
    path = write_sample(tmp_path, "tt_sample_10001", 10001, edges_with(mid=shift))
    record = linearity_record.seed_record(str(path))
    assert record["mid_edge"] == pytest.approx(shift, abs=0.01)
    assert record["dnl"] == pytest.approx(abs(shift), abs=0.01)
    assert record["seed"] == 10001


def test_worst_seed_and_yield_in_both_orders(tmp_path):
    write_sample(tmp_path, "tt_sample_10001", 10001, edges_with(wide=300), raw_edges=edges_with(wide=700))
    write_sample(tmp_path, "tt_sample_10002", 10002, edges_with(mid=0.1))
    write_sample(tmp_path, "ss_hot_sample_10001", 10001, edges_with(mid=0.1))
    write_sample(tmp_path, "ss_hot_sample_10002", 10002, edges_with(wide=300))
    records, failed = linearity_record.corner_records(str(tmp_path))
    assert not failed
    for corner, seed in (("tt", 10001), ("ss_hot", 10002)):
        result = linearity_record.summary(records[corner])
        assert result["worst_dnl"][1] == seed
        assert result["worst_dnl"][0] == pytest.approx(0.8, abs=0.02)
        assert result["dnl_yield"] == pytest.approx(0.5)
        assert result["inl_yield"] == pytest.approx(1.0)
    assert linearity_record.summary(records["tt"])["worst_uncal_dnl"][1] == 10001


def test_unreadable_sample_counts_as_a_miss(tmp_path):
    write_sample(tmp_path, "tt_sample_10001", 10001, edges_with())
    broken = write_sample(tmp_path, "tt_sample_10002", 10002, edges_with())
    (broken / "ramp.txt").write_text("0.1 5\ngarbled\n")
    records, failed = linearity_record.corner_records(str(tmp_path))
    result = linearity_record.summary(records["tt"], failed["tt"])
    assert result["samples"] == 2 and result["unreadable"] == 1
    assert result["yield"] == pytest.approx(0.5)


def test_missing_header_and_empty_folder_fail(tmp_path):
    path = write_sample(tmp_path, "tt_sample_10001", 10001, edges_with(), header=False)
    with pytest.raises(ValueError):
        linearity_record.seed_record(str(path))
    with pytest.raises(ValueError):
        linearity_record.corner_records(str(tmp_path / "tt_sample_10001"))
