import numpy as np
import pytest

import noise_contributors


def plot(**powers):
    """A one-frequency noise summary whose devices have the given output noise powers."""
    data = {"frequency": np.array([915e6]), "inoise_spectrum": np.array([1e-9])}
    total = 0.0
    for name, power in powers.items():
        data[name] = np.array([np.sqrt(power)])
        # components repeat their device's share, as ngspice writes them
        if not name.endswith(("_thermal", "_1overf", ".id")):
            total += power
    data["onoise_spectrum"] = np.array([np.sqrt(total)])
    return data


def test_known_shares():
    print("splitting a plot of known device powers into groups")
    shares = noise_contributors.contributors(plot(**{
        "onoise_rsrc": 4.0,
        "onoise_rsrc_thermal": 4.0,
        "onoise_r.xboard.rcoil": 1.0,
        "onoise.m.xbank.x40.msky130_fd_pr__nfet_01v8": 2.0,
        "onoise.m.xbank.x40.msky130_fd_pr__nfet_01v8.id": 2.0,
        "onoise_r.xbank.x75.x0.rbody": 0.5,
        "onoise_r.xbank.x75.x0.rhead": 0.5,
        "onoise.m.xmixer.xrow1.xs_ip.msky130_fd_pr__nfet_01v8": 2.0,
    }))
    assert shares["source"] == pytest.approx(0.4)
    assert shares["board"] == pytest.approx(0.1)
    assert shares["bank_transistors"] == pytest.approx(0.2)
    assert shares["bank_resistors"] == pytest.approx(0.1)
    assert shares["mixer"] == pytest.approx(0.2)
    assert shares["other"] == pytest.approx(0.0)


def test_unequal_groups_in_both_orders():
    print("checking that the larger group is reported as larger whichever is named first")
    one = noise_contributors.contributors(plot(**{"onoise_r.xbank.x1.x0.rbody": 3.0,
                                                 "onoise.m.xbank.x2.msky130_fd_pr__pfet_01v8": 1.0}))
    two = noise_contributors.contributors(plot(**{"onoise.m.xbank.x2.msky130_fd_pr__pfet_01v8": 3.0,
                                                 "onoise_r.xbank.x1.x0.rbody": 1.0}))
    assert one["bank_resistors"] == pytest.approx(0.75) and one["bank_transistors"] == pytest.approx(0.25)
    assert two["bank_resistors"] == pytest.approx(0.25) and two["bank_transistors"] == pytest.approx(0.75)


def test_missing_device_fails():
    print("removing a device so that the rest no longer add up to the total")
    data = plot(**{"onoise_rsrc": 1.0, "onoise_r.xboard.rcoil": 1.0})
    del data["onoise_r.xboard.rcoil"]
    with pytest.raises(noise_contributors.NoiseError, match="add up to 50.0 %"):
        noise_contributors.contributors(data)


def test_plot_without_summary_fails():
    data = plot(**{"onoise_rsrc": 1.0})
    del data["onoise_spectrum"]
    with pytest.raises(noise_contributors.NoiseError, match="no onoise_spectrum"):
        noise_contributors.contributors(data)


def test_plot_without_devices_fails():
    with pytest.raises(noise_contributors.NoiseError, match="pts_per_summary"):
        noise_contributors.contributors(plot())


def test_garbled_raw_fails(tmp_path, capsys):
    print("feeding the script a file that is not a raw file")
    path = tmp_path / "noise.raw"
    path.write_text("Title: noise\nnot a plot\n")
    assert noise_contributors.main([str(path)]) == 1
    assert "not an ngspice raw file" in capsys.readouterr().err


def test_missing_raw_fails(tmp_path, capsys):
    assert noise_contributors.main([str(tmp_path / "absent.raw")]) == 1
    assert "no such raw file" in capsys.readouterr().err
