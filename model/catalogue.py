"""Names of the model's figures"""

import re

OUTPUT_PINS = {"up": "iout_up", "dn": "iout_dn", "5u": "iout_5u", "2u5": "iout_2u5"}
OUTPUT_ORDER = tuple(OUTPUT_PINS)


class UnknownFigure(ValueError):
    pass


# every figure that the model bench prints, in the order of the records: pattern, label, unit, table
LOOPS_BY_NAME = {"feed": "feed", "up": "up", "dn": "down"}
MODEL_CATALOGUE = [
    (r"model_err_(up|dn|5u|2u5)_pct", "Systematic error of {pin}", "%", "prediction"),
    (r"tran_err_(up|dn|5u|2u5)_pct", "Systematic error of {pin}, transistors in the same bench", "%", "prediction"),
    (r"model_dvdd_(up|dn|5u|2u5)_pct", "Change of {pin} from 1.62 V to 1.98 V", "%", "prediction"),
    (r"tran_dvdd_(up|dn|5u|2u5)_pct", "Change of {pin} from 1.62 V to 1.98 V, transistors in the same bench", "%",
     "prediction"),
    (r"agree_(up|dn|5u|2u5)_pp", "Model against transistors, {pin} error over the supply sweep", "pp", "prediction"),
    (r"agree_(up)_bound_pp", "Bound on the model against transistors, a tenth of the largest {pin} error of the "
     "transistors over the supply sweep", "pp", "prediction"),
    (r"agree_(up)_ratio", "Model against transistors, {pin} error, over its bound", "of bound", "prediction"),
    (r"model_err_(5u|2u5)_1v_pct", "Error of {pin} at 1 V from its rail, iout_dn at 0.45 V", "%", "prediction"),
    (r"model_sigma_(up|dn|5u|2u5)_pct", "Mismatch sigma of {pin}", "%", "prediction"),
    (r"model_noise_(up|dn|5u|2u5)_pa", "Noise of {pin} at 100 kHz", "pA/rtHz", "prediction"),
    (r"model_noise_(up|dn|5u|2u5)_pct", "Noise of {pin} over 1 MHz, in % of its share", "%", "prediction"),
    (r"model_yield_pct", "Yield, all four outputs within 1.5% of their share", "%", "prediction"),
    (r"model_fail_ppm", "Parts with an output outside 1.5% of its share", "ppm", "prediction"),
    (r"model_dnl_trim_lsb", "Systematic DNL of iout_trim, largest step error over the 32 codes", "LSB", "prediction"),
    (r"tran_dnl_trim_lsb", "Systematic DNL of iout_trim, transistors in the trim bench", "LSB", "prediction"),
    (r"model_inl_trim_lsb", "Systematic INL of iout_trim against (4 + code) x Iref / 16", "LSB", "prediction"),
    (r"tran_inl_trim_lsb", "Systematic INL of iout_trim, transistors in the trim bench", "LSB", "prediction"),
    (r"model_half_trim_lsb", "Error of the two-unit stack against half of a unit", "LSB", "prediction"),
    (r"model_quarter_trim_lsb", "Error of the four-unit stack against a quarter of a unit", "LSB", "prediction"),
    (r"model_nonmonotonic_trim", "Falling codes of iout_trim", "codes", "prediction"),
    (r"model_3sigma_dnl_trim_lsb", "3 sigma of the largest DNL of iout_trim over mismatch draws, at ss_cold",
     "LSB", "prediction"),
    (r"tran_3sigma_dnl_trim_lsb", "3 sigma of the largest DNL of iout_trim, transistors' mismatch samples",
     "LSB", "prediction"),
    (r"model_3sigma_inl_trim_lsb", "3 sigma of the largest INL of iout_trim over mismatch draws, at ss_cold",
     "LSB", "prediction"),
    (r"tran_3sigma_inl_trim_lsb", "3 sigma of the largest INL of iout_trim, transistors' mismatch samples",
     "LSB", "prediction"),
    (r"agree_(dnl|inl)_trim_ratio", "Model against transistors, 3-sigma {name} of iout_trim, over the "
     "transistors' figure", "of figure", "prediction"),
    (r"model_yield_trim_pct", "Yield of the DAC, monotonic with DNL within 0.5 LSB and INL within 1 LSB",
     "%", "prediction"),
    (r"model_err_(up|dn|5u|2u5)_vds_pct", "Part of the error of {pin} from the VDS error", "%", "parameter"),
    (r"model_err_(up|dn|5u|2u5)_leak_pct", "Part of the error of {pin} from leakage", "%", "parameter"),
    (r"model_err_feed_pct", "Error of the feed's copy into vgp", "%", "parameter"),
    (r"model_err_core_pct", "Error of the up core against the feed", "%", "parameter"),
    (r"model_gain_(feed|up|dn)_db", "DC gain of the {loop} loop", "dB", "parameter"),
    (r"model_offset_(feed|up|dn)_uv", "Systematic offset of the {loop} loop's amplifier", "uV", "parameter"),
    (r"model_shift_(feed|up|dn)_mv", "Output shift of the {loop} loop's amplifier", "mV", "parameter"),
    (r"model_vds_(feed|up|dn)_uv", "VDS error of the {loop} loop's mirror", "uV", "parameter"),
    (r"model_offset_sigma_(feed|up|dn)_mv", "Offset sigma of the {loop} loop's amplifier", "mV", "parameter"),
    (r"model_gds_id_n", "gds/ID of the NMOS unit at the regulated VDS", "1/V", "parameter"),
    (r"model_gds_id_p", "gds/ID of the PMOS unit at the regulated VDS", "1/V", "parameter"),
    (r"model_gm_id_n", "gm/ID of the NMOS unit", "1/V", "parameter"),
    (r"model_gm_id_p", "gm/ID of the PMOS unit", "1/V", "parameter"),
    (r"model_trim_(half|quarter)_ratio", "Trim {name} stack's current over its share of the sensed unit", "",
     "parameter"),
    (r"model_trim_segment_ratio", "Trim segment's current over the sensed unit's", "", "parameter"),
    (r"model_err_trim_unit_pct", "Error of the sensed trim unit against a quarter of the reference", "%",
     "parameter"),
    (r"model_gain_trim_db", "DC gain of the trim loop", "dB", "parameter"),
    (r"model_offset_trim_uv", "Systematic offset of the trim loop's amplifier", "uV", "parameter"),
    (r"model_shift_trim_mv", "Output shift of the trim loop's amplifier", "mV", "parameter"),
    (r"model_vds_trim_uv", "VDS error of the sensed trim unit", "uV", "parameter"),
    (r"model_gds_id_trim", "gds/ID of the trim unit at the regulated VDS", "1/V", "parameter"),
    (r"model_sigma_trim_(unit|half|quarter)_pct", "Mismatch sigma of a trim {name} source's current, block "
     "mismatch run", "%", "parameter"),
    (r"model_sigma_trim_ref_pct", "Mismatch sigma of the reference group's current, block mismatch run", "%",
     "parameter"),
    (r"model_sigma_trim_common_pct", "Mismatch sigma of every trim copy from the trim loop's offset", "%",
     "parameter"),
    (r"model_offset_sigma_trim_mv", "Offset sigma of the trim loop's amplifier", "mV", "parameter"),
]


def describe(figure):
    """Position, label, unit and table of a figure of the model bench."""
    for position, (pattern, label, unit, table) in enumerate(MODEL_CATALOGUE):
        match = re.fullmatch(pattern, figure)
        if match:
            name = match.group(1) if match.groups() else ""
            text = label.format(pin=OUTPUT_PINS.get(name, name), loop=LOOPS_BY_NAME.get(name, name),
                                name=name.upper() if name in ("dnl", "inl") else name)
            order = OUTPUT_ORDER.index(name) if name in OUTPUT_ORDER else 0
            return (position, order), text, unit, table
    raise UnknownFigure(f"model figure {figure!r} not understood")
