"""Divnotch rf bench"""

import numpy as np

import amp
from measure import bands, sparams

F_MU_MIN = 1e9
F_MU_MAX = 100e9
PORT_TERMS = {"s11": (1, 1), "s22": (2, 2), "s12": (1, 2)}
PORTS = ("vport1 rf_in 0 dc 0 ac 1 portnum 1 z0 50", "vport2 rf_out 0 dc 0 ac 0 portnum 2 z0 50")


def run_sparameters(tilt, subfolder=None):
    """S-parameters at every depth code at one tilt code, in the run folder or a subfolder of it."""
    folder = amp.work_dir() if subfolder is None else amp.work_dir() / subfolder
    folder.mkdir(exist_ok=True)
    prefix = "" if subfolder is None else f"{subfolder}/"
    control = ["let Rbase = 50", amp.set_tilt(tilt)]
    for code in amp.CODES:
        control += [amp.set_code(code), amp.biased_check(code), "sp lin 991 1g 100g",
                    "let Rbase = 50", f"wrs2p {prefix}sp_code{code}.s2p"]
    name = "sp" if subfolder is None else f"sp_{subfolder}"
    log = amp.simulate(name, amp.deck(f"S-parameters at every depth code at tilt code {tilt}", *PORTS,
                                      "\n".join(control), tilt=tilt))
    currents = amp.bias_currents(log)
    networks = {code: sparams.read_touchstone(folder / f"sp_code{code}.s2p") for code in amp.CODES}
    return networks, currents


def end_pairs(tilt):
    """The end pairs of the two trims that the picked tilt code does not already cover."""
    return [(end, code) for end in amp.TILT_ENDS if end != tilt for code in amp.DEPTH_ENDS]


def end_stability(pairs):
    """mu at the end pairs of the two trims, {(tilt, depth): mu}."""
    if not pairs:
        return {}
    control = ["let Rbase = 50"]
    for index, (tilt, code) in enumerate(pairs):
        control += [amp.set_pair(tilt, code), amp.biased_check(index, "pair"), "sp lin 991 1g 100g",
                    "let Rbase = 50", f"wrs2p sp_pair{index}.s2p"]
    log = amp.simulate("sp_ends", amp.deck("S-parameters at the end pairs of both trims", *PORTS,
                                           "\n".join(control)))
    # Each pair runs at its own depth code, so its stage-2 current is checked against that code
    amp.bias_currents(log, range(len(pairs)), "pair", {index: code for index, (_, code) in enumerate(pairs)})
    return {pair: sparams.mu_min(sparams.read_touchstone(amp.work_dir() / f"sp_pair{index}.s2p"), F_MU_MIN, F_MU_MAX)
            for index, pair in enumerate(pairs)}


def port_figures(network):
    """Input match, output match and reverse isolation in dB at both band centres."""
    found = {}
    for term, (row, column) in PORT_TERMS.items():
        found[f"{term}_low_db"] = sparams.db_at(network, row, column, amp.F_LOW)
        found[f"{term}_high_db"] = sparams.db_at(network, row, column, amp.F_HIGH)
    return found


def body():
    tilt = amp.pick_tilt(amp.tilt_sweep())
    networks, currents = run_sparameters(tilt)
    rows = []
    for code, network in networks.items():
        s21_db = 20 * np.log10(np.abs(network.s[:, 1, 0]))
        row = {"code": code, **bands.band_figures(network.f, s21_db, amp.F_LOW, amp.F_HIGH)}
        row.update(port_figures(network))
        row["mu_min"] = sparams.mu_min(network, F_MU_MIN, F_MU_MAX)
        row["supply_ma"] = currents[code]
        rows.append(row)
    amp.write_table("rf_codes", rows, list(rows[0]))

    # Take noise at the picked code alone, because no row reads it elsewhere
    code = amp.pick(rows)
    chosen = rows[code]
    chosen["nf_low_db"], chosen["nf_high_db"] = amp.noise_figures([code], tilt)[code]

    # mu at every depth code of the picked tilt code, and at the end pairs
    mu = {(tilt, row["code"]): row["mu_min"] for row in rows}
    mu.update(end_stability(end_pairs(tilt)))
    for (pair_tilt, pair_code), value in sorted(mu.items()):
        amp.report(f"tilt code {pair_tilt}, depth code {pair_code}: mu {value:.4f}")
    worst = min(mu, key=lambda pair: (mu[pair], pair))
    amp.figures({
        "code": code,
        "tilt": tilt,
        "s21_low_db": chosen["s21_low_db"],
        "s21_high_db": chosen["s21_high_db"],
        "imbalance_db": chosen["imbalance_db"],
        "rejection_db": chosen["rejection_db"],
        "rejection_30ghz_db": chosen["rejection_block_db"],
        "nf_low_db": chosen["nf_low_db"],
        "nf_high_db": chosen["nf_high_db"],
        "s11_low_db": chosen["s11_low_db"],
        "s11_high_db": chosen["s11_high_db"],
        "s22_low_db": chosen["s22_low_db"],
        "s22_high_db": chosen["s22_high_db"],
        "s12_low_db": chosen["s12_low_db"],
        "s12_high_db": chosen["s12_high_db"],
        "supply_ma": chosen["supply_ma"],
        "mu_min": mu[worst],
        "mu_tilt": worst[0],
        "mu_code": worst[1],
        "null_code": max(rows, key=lambda row: (row["rejection_db"], -row["code"]))["code"],
    })


if __name__ == "__main__":
    amp.main(body)
