# Datasheet plots

Every PNG file in this folder is drawn by `make datasheet`, and none is edited by hand. upmixer/datasheet_plots.py draws the curves from the run folders of the last sign-off run of signoff/upconverter.toml, and layout/render.py draws core_layout.png from the drawn mixer core. The output spectrum, the LO lines and the markers are transistor-level results of the tone and lo benches (extracted mixer core, schematic LO generator, driver and bias). The swept lines and the LTE-20 spectrum come from the model bench of the same run.
