"""Divnotch rf bench"""

import numpy as np

import amp
from measure import bands, sparams

F_MU_MIN = 1e9
F_MU_MAX = 100e9
PORT_TERMS = {"s11": (1, 1), "s22": (2, 2), "s12": (1, 2)}


def run_sparameters():
    control = ["let Rbase = 50"]
    for code in amp.CODES:
        control += [amp.set_code(code), amp.biased_check(code), "sp lin 991 1g 100g",
                    "let Rbase = 50", f"wrs2p sp_code{code}.s2p"]
    log = amp.simulate("sp", amp.deck("S-parameters at every code", "vport1 rf_in 0 dc 0 ac 1 portnum 1 z0 50",
                                      "vport2 rf_out 0 dc 0 ac 0 portnum 2 z0 50", "\n".join(control)))
    currents = amp.bias_currents(log)
    networks = {code: sparams.read_touchstone(amp.work_dir() / f"sp_code{code}.s2p") for code in amp.CODES}
    return networks, currents


def port_figures(network):
    """Input match, output match and reverse isolation in dB at both band centres."""
    found = {}
    for term, (row, column) in PORT_TERMS.items():
        found[f"{term}_low_db"] = sparams.db_at(network, row, column, amp.F_LOW)
        found[f"{term}_high_db"] = sparams.db_at(network, row, column, amp.F_HIGH)
    return found


def body():
    networks, currents = run_sparameters()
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
    chosen["nf_low_db"], chosen["nf_high_db"] = amp.noise_figures([code])[code]
    amp.figures({
        "code": code,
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
        "mu_min": min(row["mu_min"] for row in rows),
        "null_code": max(rows, key=lambda row: (row["rejection_db"], -row["code"]))["code"],
    })


if __name__ == "__main__":
    amp.main(body)
