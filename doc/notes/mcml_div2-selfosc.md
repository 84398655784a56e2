# mcml_div2 free-runs on a balanced clock

When the forwarded clock is held off, the divider input sits at zero differential and the clock buffer leaves both latches half transparent. The two latches and the inversion in the loop then form a two-stage ring, and the divider free-runs at 1.65 to 3.05 GHz with 0.41 to 0.55 V of differential swing on QA (benches/div2.sp, schematic, slow to fast). The CK625 converter turns this into full-swing CMOS toggles, so logic behind the far die's divider would see a false clock. Holding RST high stops it at every corner that was run, because QA and QB stay below zero (QA at most -0.27 V, QB at most -0.95 V). RST must therefore be high whenever the forwarded clock is held off or absent. With RST high and a balanced clock, QA still wanders slowly by about 0.2 V at slow_cold, but it never crosses zero and the converter outputs stay static.
