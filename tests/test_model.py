# ============================================================================
# test_model.py    energy model, known answers and bad inputs
# ============================================================================

import json
import math

import pytest

from model import benches
from model.energy import (COLUMN_EVENTS, PERIPHERY_EVENTS, Access, Parameters,
                          access_energy_pj, budget_events_ff, droop_mv,
                          energy_per_access_pj, stream_energy)
from model.streams import (READ_ZERO, WRITE_TRANSITIONS, StreamError, accesses_of,
                           bit_shares, parse_stream, synthetic_accesses)

VDD = 1.2


def parameters(column=None, periphery=None, **fields):
    values = {
        "column": {name: 1.0 for name in COLUMN_EVENTS},
        "periphery": {name: 10.0 for name in PERIPHERY_EVENTS},
        "leakage_na": 0.02, "dl_ff": 60.0, "vdd": VDD,
    }
    values["column"].update(column or {})
    values["periphery"].update(periphery or {})
    values.update(fields)
    return Parameters(**values)


def pj(ff):
    return ff * VDD * VDD / 1000


# ----------------------------------------------------------------------------
# Known answers
# ----------------------------------------------------------------------------

def test_all_zero_reads_cost_exactly_the_fixed_read():
    model = parameters(column={"read0_hold": 3.0})
    accesses = accesses_of(parse_stream("0_0_0000\n" * 5))
    fixed = 4 * 10.0 + 16 * 3.0       # PRE_N, RWLEN, SE, row, and 16 columns
    for access in accesses:
        assert access_energy_pj(access, model) == pytest.approx(pj(fixed))
    assert stream_energy(accesses, model)["total_pj"] == pytest.approx(5 * pj(fixed))


def test_hand_counted_stream():
    column = {"write01": 5.0, "write00": 2.0, "din_rise": 0.5, "read1_rise": 7.0,
              "read0_hold": 3.0, "read1_hold": 6.0}
    periphery = {"address_bit": 4.0, "address_change": 1.0, "data_rise": 0.25}
    model = parameters(column=column, periphery=periphery)
    text = "1_3_000f  // word 3 gets four 1s\n0_3_0000\n0_3_0000\n"
    accesses = accesses_of(parse_stream(text))

    # Write: 2 address bits change, 5 write lines, 4 bits 0->1 with DIN
    # rising, 12 bits 0->0
    write = 2 * 4.0 + 1.0 + 5 * 10.0 + 4 * (5.0 + 0.5 + 0.25) + 12 * 2.0
    # First read: DOUT rises on 4 bits; second read holds them
    first = 4 * 10.0 + 4 * 7.0 + 12 * 3.0
    second = 4 * 10.0 + 4 * 6.0 + 12 * 3.0
    energies = [access_energy_pj(a, model) for a in accesses]
    assert energies == pytest.approx([pj(write), pj(first), pj(second)])


def test_budget_events_from_the_parameters():
    column = {"read0_hold": 3.0, "read0_fall": 13.0, "read1_hold": 40.0, "read1_rise": 46.0,
              "write00": 2.0, "din_rise": 4.0, "din_fall": 1.0}
    periphery = {"se": 50.0, "pre_n_read": 70.0, "pre_n_write": 80.0, "rwlen": 20.0,
                 "row_read": 25.0, "wsen": 11.0, "wwlen": 12.0, "data_rise": 0.5,
                 "data_fall": 5.5}
    events = budget_events_ff(parameters(column=column, periphery=periphery))
    assert events["event_read0_ff"] == 3.0
    assert events["event_se_ff"] == 50.0
    assert events["event_pre_n_ff"] == 80.0          # the larger of read and write
    assert events["event_rwlen_row_ff"] == 45.0
    assert events["event_dout_toggle_ff"] == 8.0     # mean of 10 and 6
    assert events["event_wsen_wwlen_ff"] == 23.0
    assert events["event_din_toggle_ff"] == 5.5      # mean of 4.5 and 6.5
    assert events["column_read1_rise_ff"] == 46.0
    assert events["periphery_wden_ff"] == 10.0
    swapped = dict(periphery, pre_n_read=80.0, pre_n_write=70.0)
    assert budget_events_ff(parameters(column=column, periphery=swapped))["event_pre_n_ff"] == 80.0


def test_droop_follows_leakage_and_data_line():
    model = parameters(leakage_na=2.0, dl_ff=50.0)
    # 15 cells x 2 nA x 5 ns = 150 aC on 50 fF
    assert droop_mv(model) == pytest.approx(3.0)
    assert droop_mv(parameters(leakage_na=4.0, dl_ff=50.0)) == pytest.approx(6.0)


def test_published_mix_from_the_seed():
    accesses = synthetic_accesses(seed=1)
    shares = bit_shares(accesses)
    bits = 16 * 10_000
    read_sigma = math.sqrt(READ_ZERO * (1 - READ_ZERO) / bits)
    assert abs(shares["read0"] - READ_ZERO) < 4 * read_sigma
    for name, share in WRITE_TRANSITIONS.items():
        sigma = math.sqrt(share * (1 - share) / bits)
        assert abs(shares[name] - share) < 4 * sigma
    assert sum(a.write for a in accesses) == 10_000
    assert synthetic_accesses(seed=1) == accesses


@pytest.mark.parametrize("reads_cost, writes_cost", [(300.0, 10.0), (10.0, 300.0)])
def test_energy_per_access_takes_the_larger_mean(reads_cost, writes_cost):
    model = parameters(periphery={"se": reads_cost, "wden": writes_cost})
    energy = stream_energy(synthetic_accesses(reads=200, writes=200, seed=3), model)
    larger = max(energy["read_pj"], energy["write_pj"])
    assert energy_per_access_pj(energy) == larger
    assert (energy["read_pj"] > energy["write_pj"]) == (reads_cost > writes_cost)


# ----------------------------------------------------------------------------
# Bad inputs
# ----------------------------------------------------------------------------

def test_missing_parameter_file_fails(tmp_path):
    with pytest.raises(ValueError):
        Parameters.load(tmp_path / "absent.json")


def test_garbled_parameter_file_fails(tmp_path):
    path = tmp_path / "parameters.json"
    path.write_text("{ column: ")
    with pytest.raises(ValueError):
        Parameters.load(path)
    fields = json.loads(parameters().to_json())
    del fields["column"]["write10"]
    path.write_text(json.dumps(fields))
    with pytest.raises(ValueError, match="write10"):
        Parameters.load(path)


def test_parameters_round_trip(tmp_path):
    path = tmp_path / "parameters.json"
    path.write_text(parameters(dl_ff=42.0).to_json())
    assert Parameters.load(path).dl_ff == 42.0


@pytest.mark.parametrize("text", ["2_0_0000", "1_3_abc", "0_3_0001", "1_g_0000", ""])
def test_garbled_stream_fails(text):
    with pytest.raises(StreamError):
        parse_stream(text)


def test_bench_values_parsed_and_checked():
    text = "q_a = 1.5\nq_b = -2e-3\nother line\n"
    assert benches.parse_values(text, ["q_a", "q_b"]) == {"q_a": 1.5, "q_b": -2e-3}
    with pytest.raises(benches.BenchError, match="q_c"):
        benches.parse_values(text, ["q_a", "q_c"])
    with pytest.raises(benches.BenchError, match="reported"):
        benches.parse_values("Error: timestep too small\nq_a = 1\n", ["q_a"])
    with pytest.raises(benches.BenchError, match="reported"):
        benches.parse_values("measure q_a_c failed!\nq_a = 1\n", ["q_a"])
    with pytest.raises(benches.BenchError, match="not a number"):
        benches.parse_values("q_a = nan\n", ["q_a"])
    with pytest.raises(benches.BenchError, match="not a number"):
        benches.parse_values("q_a = 1.2.3\n", ["q_a"])


# ----------------------------------------------------------------------------
# Charges to parameters
# ----------------------------------------------------------------------------

def test_decoder_fit_recovers_bit_and_change_terms():
    values, previous = {}, 0
    for index, address in enumerate(benches.DECODER_ADDRESSES):
        changed = bin(address ^ previous).count("1")
        charge = 0.3 + (changed * 20.0 + 6.0 if changed else 0.0)
        values[f"q{index}_address"] = 0.6 * charge * VDD
        values[f"q{index}_rows"] = 0.4 * charge * VDD
        previous = address
    fit = benches.decoder_parameters(values, VDD)
    assert fit["address_bit"] == pytest.approx(20.0)
    assert fit["address_change"] == pytest.approx(6.0)


def test_periphery_charges_split_by_event():
    decoder = {"address_bit": 20.0, "address_change": 6.0}
    line = {"pre_n": 100.0, "rwlen": 30.0, "se": 400.0, "wsen": 25.0,
            "wwlen": 28.0, "wden": 150.0}
    values, previous = {}, 0
    for index, (write, address, _) in enumerate(benches.ENERGY_ACCESSES):
        changed = bin(address ^ previous).count("1")
        previous = address
        charges = {group: 0.0 for group in benches.GROUPS}
        charges["pre_n"] = line["pre_n"] + (5.0 if write else 0.0)
        for group in (("wsen", "wwlen", "wden") if write else ("rwlen", "se")):
            charges[group] = line[group]
        charges["rows"] = 140.0 if write else 40.0
        if changed:
            charges["address"] = 20.0 * changed + 6.0
        for group, charge in charges.items():
            values[f"q{index}_{group}"] = charge * VDD
    # DIN: 16 bits rise in access 1 and 15 fall in access 3, 11 fF a fall
    values["q3_data"] = (15 * 11.0) * VDD
    events = benches.periphery_parameters(values, VDD, decoder)
    assert events["pre_n_read"] == pytest.approx(100.0)
    assert events["pre_n_write"] == pytest.approx(105.0)
    assert events["se"] == pytest.approx(400.0)
    assert events["wden"] == pytest.approx(150.0)
    assert events["row_read"] == pytest.approx(40.0)
    assert events["row_write"] == pytest.approx(140.0)
    assert events["data_rise"] == pytest.approx(0.0)
    assert events["data_fall"] == pytest.approx(11.0)


def test_column_charges_to_events():
    labels = [label for label, _ in benches.COLUMN_STEPS]
    values = {f"q_{label}_{supply}": 0.0 for label in labels for supply in ("vdd", "vdda")}
    values.update({"q_write01_vdd": 24.0, "q_write01_din_vdd": 36.0,
                   "q_read1_hold_vdda": 60.0, "dl_ff": 61.0})
    values.update({f"pin_{pin}": 12.0 for pin in
                   ("pre_n", "se", "wden_n", "dinb", "rwl0", "wwl0", "wsb0")})
    events, loads, dl_ff = benches.column_parameters(values, VDD)
    assert events["write01"] == pytest.approx(20.0)
    assert events["din_rise"] == pytest.approx(10.0)
    assert events["read1_hold"] == pytest.approx(50.0)
    assert loads["wsb"] == pytest.approx(10.0)
    assert dl_ff == 61.0
