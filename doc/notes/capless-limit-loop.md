# Capless limit loop at ff_hot

The clean-clone CI run at commit da10f3d read capless_limit_stability at 44.73 deg against 45 at ff_hot, on the normal level (crossover 2.77 MHz), with 50.86 deg at tt. The inrush level had 75.8 deg, and the 1 uF mode 76.7 deg on the normal level at ff_hot.

## Cause

The limit bench holds VOUT, so in the capless mode Cm and Rm load GATE to an AC ground. With the driver diode at the limit current, GATE then has a pole near 4 MHz and a zero near 9 MHz from Rm, inside the limit loop's crossover. The first cut of hazwake_comp was not run on the limit bench after its sizing, and with the EAO network kept at 8 pF the margin is the same 44.73 deg, so the EAO change is not the cause.

## Fix

hazwake_comp puts a second 2 pF on V_CS through an NMOS switch at cl_hv, which doubles the limit loop's capacitor in the capless mode only. The limit bench with CAPLESS high then gives 52.0 deg at ff_hot (crossover 1.89 MHz) and 57.0 deg at tt on the normal level (`signoff sim signoff/hazwake_ldo.toml limit --corner C --at capless=1 --at cout=100p --samples 0`, schematic, extracted pass array). V_CS also ramps at half the rate in this mode, and the capless wake-up at ss_cold still reaches its band 7.72 us after EN.
