from .bandgap import BGR, BIASES, COPIES, area_saving
from .design import FB_ERROR, VSG_MARGIN, WINDOW_MARGIN, Design, worst
from .error_amp import ERROR_AMP, fault_row
from .kit import (BOLTZMANN, CHARGE, CONDITIONS, CORNERS, KELVIN, MIM, NFET, PFET, PNP, ROOM, TEMPERATURES,
                  SizingError, _resistor_parts, body_factor, mim_capacitance, on_grid, pdk, resistance,
                  resistor_capacitance, resistor_length, resistor_matching, resistor_model, thermal_voltage,
                  vth_matching)
from .loop import COUT, LDO, LOADS, POLE_MARGIN, VIN, ZERO_MARGIN, crossover, greatest, lowest, zero_is_placed
from .mismatch import MISMATCH_LINE, MISMATCH_TERMS, pelgrom
from .noise import equation_1, thermal_noise
from .points import CACHE, Points, _key, characterise, deck, models, mos_point, simulate, stack_point
from .report import COMMAND, OUTPUT, REPORT, REPORT_HEADER, report, sizing_json
from .sizes import check_inputs, derive
