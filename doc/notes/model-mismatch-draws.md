# Mismatch draws of several cores in one deck

## Symptom

The first mismatch run of the `model` bench put twelve extracted cores in one deck, since the kit draws mismatch for each device instance and one deck avoids loading the models twelve times. It gave a DTMOS pair offset sigma of 180 uV at tt, against 332 uV over the 20 samples of the `core_mismatch` bench.

## Cause

Three cores in one deck, six seeds, pair difference at 27 C against the nominal core: the first core matched a deck with that core alone at every seed (sigma 332 uV), the second spread less (270 uV) and the third less again (120 uV). The draws of later instances of the extracted core are not independent of the earlier ones or not of full size. The cause inside ngspice's parameter handling was not looked for.

## Fix

The bench draws one core at a time. Its mismatch deck holds a single core, and the control block sets the seed with `setseed` and reads the deck again with `mc_source` for each of thirty seeds. The header carries no seed of its own, because an `.option seed` in the deck would restore the same draw on every pass. The OTA's offset is drawn the same way. With twelve seeds the pair offset sigma at tt was 352 uV, and the twelve passes took about 20 s, less than the twelve cores in one deck did. Twelve draws leave the sigma itself uncertain by about 20 %, and a trial with the mirror drawn at 2 um, which leaves the DTMOS units as they were, moved the pair's sigma from 352 to 211 uV, so the bench now draws thirty seeds.
