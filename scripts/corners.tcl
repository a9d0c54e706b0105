# Corners of the signed-off table, and the crossings run once outside CI
set corners {
    tt_1p20V_27C   {process tt res typ cap typ hbt typ vdd 1.20 dvdd 1.20 temp 27}
    ss_1p08V_m40C  {process ss res wcs cap wcs hbt wcs vdd 1.08 dvdd 1.08 temp -40}
    ff_1p32V_125C  {process ff res bcs cap bcs hbt bcs vdd 1.32 dvdd 1.32 temp 125}
    ff_1p08V_125C  {process ff res bcs cap bcs hbt bcs vdd 1.08 dvdd 1.08 temp 125}
    ss_1p32V_m40C  {process ss res wcs cap wcs hbt wcs vdd 1.32 dvdd 1.32 temp -40}
    tt_1p20V_m40C  {process tt res typ cap typ hbt typ vdd 1.20 dvdd 1.20 temp -40}
    tt_1p20V_125C  {process tt res typ cap typ hbt typ vdd 1.20 dvdd 1.20 temp 125}
    ff_1p20V_27C_rcwcs {process ff res wcs cap wcs hbt typ vdd 1.20 dvdd 1.20 temp 27}
    ss_1p20V_27C_rcbcs {process ss res bcs cap bcs hbt typ vdd 1.20 dvdd 1.20 temp 27}
}
