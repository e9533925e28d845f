# Datasheet plots

Every PNG file in this folder is drawn by upmixer/datasheet_plots.py (`make datasheet`) from the run folders of the last sign-off run of signoff/upconverter.toml, and none is edited by hand. The output spectrum, the LO lines and the markers are transistor-level results of the tone and lo benches (extracted mixer core, schematic LO generator, driver and bias), while the swept lines and the LTE-20 spectrum come from the model bench of the same run.
