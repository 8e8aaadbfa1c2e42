# The macro read after flat extraction: the runs

`make readback-extracted` appends to this file (guidedot.bench.sense_margin with `--netlist pex
--report`): per run the least margin at the SAE instant of the stored 0s and of the stored 1s,
in mV and in sigma of the combined offset (the 6-sigma gate of docs/macro.md), each with the
commit, the command and the extractions (name_digest: the digest of the GDS, the CDL with its
leaf CDLs and the kpex version, guidedot.bench.macro_read.pex_macro). reports/readback.md
("After extraction") sets them beside the CDL. The tables below were made by the commands
named with each; 100 samples per sigma term.

every word, pex; commit 842b716; command `python -m guidedot.bench.sense_margin
tests/cases/rom16x4.yaml --netlist pex --corners typ slow --jobs 2` (its decks end at the last
cycle, as at 842b716: macro_read.TSTOP_PAST = 0); extractions rom16x4: rom16x4_4c035a0ad5e0b5d8.spice:

| macro | netlist | corner | period ns | VCC V | reads | least margin stored 0 / stored 1 mV | sigma mV (amp, REF, over the reads) | stored 0 / stored 1 in sigma | sense time ps (VCC nominal) |
|---|---|---|---|---|---|---|---|---|---|
| rom16x4 | pex | typ | 4 | 1.08 | 17 | +249 / +355 | 24.2 (23.6, 5.5, 0.2) | 10.3 / 14.7 | 444..447 |
| rom16x4 | pex | typ | 4 | 1.2 | 17 | +249 / +355 | 24.2 (23.6, 5.5, 0.2) | 10.3 / 14.7 | 444..447 |
| rom16x4 | pex | typ | 4 | 1.32 | 17 | +249 / +355 | 24.2 (23.6, 5.5, 0.2) | 10.3 / 14.7 | 444..447 |
| rom16x4 | pex | slow | 6 | 1.08 | 17 | +209 / +324 | 24.0 (23.6, 4.8, 0.2) | 8.7 / 13.5 | 722..726 |
| rom16x4 | pex | slow | 6 | 1.2 | 17 | +209 / +324 | 24.0 (23.6, 4.8, 0.2) | 8.7 / 13.5 | 722..726 |
| rom16x4 | pex | slow | 6 | 1.32 | 17 | +209 / +324 | 24.0 (23.6, 4.8, 0.2) | 8.7 / 13.5 | 722..726 |

the covering reads, pex; commit 842b716; command `python -m guidedot.bench.sense_margin
tests/cases/rom64x16_checker.yaml tests/cases/rom64x16_adverse.yaml --netlist pex --covering
--corners typ slow --jobs 6`; extractions rom64x16_checker: rom64x16_checker_41a81852aab72baf.spice;
rom64x16_adverse: rom64x16_adverse_7dda9fdeae658b39.spice:

| macro | netlist | corner | period ns | VCC V | reads | least margin stored 0 / stored 1 mV | sigma mV (amp, REF, over the reads) | stored 0 / stored 1 in sigma | sense time ps (VCC nominal) |
|---|---|---|---|---|---|---|---|---|---|
| rom64x16_checker | pex | typ | 4 | 1.08 | 16 | +234 / +393 | 24.3 (23.6, 5.5, 1.7) | 9.6 / 16.2 | 625..635 |
| rom64x16_checker | pex | typ | 4 | 1.2 | 16 | +234 / +393 | 24.3 (23.6, 5.5, 1.7) | 9.6 / 16.2 | 625..635 |
| rom64x16_checker | pex | typ | 4 | 1.32 | 16 | +234 / +393 | 24.3 (23.6, 5.5, 1.7) | 9.6 / 16.2 | 625..635 |
| rom64x16_checker | pex | slow | 6 | 1.08 | 16 | +195 / +359 | 24.1 (23.6, 4.8, 1.3) | 8.1 / 14.9 | 1022..1039 |
| rom64x16_checker | pex | slow | 6 | 1.2 | 16 | +195 / +359 | 24.1 (23.6, 4.8, 1.3) | 8.1 / 14.9 | 1022..1039 |
| rom64x16_checker | pex | slow | 6 | 1.32 | 16 | +195 / +359 | 24.1 (23.6, 4.8, 1.3) | 8.1 / 14.9 | 1022..1039 |
| rom64x16_adverse | pex | typ | 4 | 1.08 | 16 | +215 / +392 | 24.3 (23.6, 5.5, 1.7) | 8.8 / 16.1 | 634..638 |
| rom64x16_adverse | pex | typ | 4 | 1.2 | 16 | +215 / +392 | 24.3 (23.6, 5.5, 1.7) | 8.8 / 16.1 | 634..638 |
| rom64x16_adverse | pex | typ | 4 | 1.32 | 16 | +215 / +392 | 24.3 (23.6, 5.5, 1.7) | 8.8 / 16.1 | 634..638 |
| rom64x16_adverse | pex | slow | 6 | 1.08 | 16 | +177 / +358 | 24.1 (23.6, 4.8, 1.3) | 7.4 / 14.9 | 1038..1044 |
| rom64x16_adverse | pex | slow | 6 | 1.2 | 16 | +177 / +358 | 24.1 (23.6, 4.8, 1.3) | 7.4 / 14.9 | 1038..1044 |
| rom64x16_adverse | pex | slow | 6 | 1.32 | 16 | +177 / +358 | 24.1 (23.6, 4.8, 1.3) | 7.4 / 14.9 | 1038..1044 |

the covering reads, pex; commit 8b792d8; command `python -m guidedot.bench.sense_margin
tests/cases/rom64x16_address.yaml --netlist pex --covering --corners typ slow --jobs 2`;
extractions rom64x16_address: rom64x16_address_fea625eb8467922c.spice:

| macro | netlist | corner | period ns | VCC V | reads | least margin stored 0 / stored 1 mV | sigma mV (amp, REF, over the reads) | stored 0 / stored 1 in sigma | sense time ps (VCC nominal) |
|---|---|---|---|---|---|---|---|---|---|
| rom64x16_address | pex | typ | 4 | 1.08 | 16 | +226 / +388 | 24.3 (23.6, 5.5, 1.7) | 9.3 / 16.0 | 624..629 |
| rom64x16_address | pex | typ | 4 | 1.2 | 16 | +226 / +388 | 24.3 (23.6, 5.5, 1.7) | 9.3 / 16.0 | 624..629 |
| rom64x16_address | pex | typ | 4 | 1.32 | 16 | +226 / +388 | 24.3 (23.6, 5.5, 1.7) | 9.3 / 16.0 | 624..629 |
| rom64x16_address | pex | slow | 6 | 1.08 | 16 | +187 / +354 | 24.1 (23.6, 4.8, 1.3) | 7.8 / 14.7 | 1019..1027 |
| rom64x16_address | pex | slow | 6 | 1.2 | 16 | +187 / +354 | 24.1 (23.6, 4.8, 1.3) | 7.8 / 14.7 | 1019..1027 |
| rom64x16_address | pex | slow | 6 | 1.32 | 16 | +187 / +354 | 24.1 (23.6, 4.8, 1.3) | 7.8 / 14.7 | 1019..1027 |

The adverse image on its CDL, for comparison (every corner): the covering reads, cdl; commit
8b792d8; command `python -m guidedot.bench.sense_margin tests/cases/rom64x16_adverse.yaml
--covering --corners typ slow fast --jobs 3`:

| macro | netlist | corner | period ns | VCC V | reads | least margin stored 0 / stored 1 mV | sigma mV (amp, REF, over the reads) | stored 0 / stored 1 in sigma | sense time ps (VCC nominal) |
|---|---|---|---|---|---|---|---|---|---|
| rom64x16_adverse | cdl | typ | 4 | 1.08 | 16 | +255 / +380 | 24.3 (23.6, 5.5, 1.4) | 10.5 / 15.6 | 385..386 |
| rom64x16_adverse | cdl | typ | 4 | 1.2 | 16 | +255 / +380 | 24.2 (23.6, 5.5, 0.3) | 10.5 / 15.7 | 385..386 |
| rom64x16_adverse | cdl | typ | 4 | 1.32 | 16 | +255 / +380 | 24.3 (23.6, 5.5, 1.4) | 10.5 / 15.6 | 385..386 |
| rom64x16_adverse | cdl | slow | 4 | 1.08 | 16 | +215 / +347 | 24.1 (23.6, 4.8, 1.0) | 8.9 / 14.4 | 619..619 |
| rom64x16_adverse | cdl | slow | 4 | 1.2 | 16 | +215 / +347 | 24.1 (23.6, 4.8, 1.0) | 8.9 / 14.4 | 619..619 |
| rom64x16_adverse | cdl | slow | 4 | 1.32 | 16 | +215 / +347 | 24.1 (23.6, 4.8, 1.0) | 8.9 / 14.4 | 619..619 |
| rom64x16_adverse | cdl | fast | 4 | 1.08 | 16 | +311 / +417 | 24.6 (23.7, 6.4, 1.7) | 12.6 / 16.9 | 257..257 |
| rom64x16_adverse | cdl | fast | 4 | 1.2 | 16 | +311 / +417 | 24.6 (23.7, 6.4, 1.7) | 12.6 / 16.9 | 257..257 |
| rom64x16_adverse | cdl | fast | 4 | 1.32 | 16 | +311 / +417 | 24.6 (23.7, 6.4, 1.7) | 12.6 / 16.9 | 257..257 |

## The same runs, read-back rows

`python -m guidedot.bench.macro_read CONFIG --netlist pex --sweep --corners typ slow [--covering]`
on the runs above (ngspice's values are kept by the content of each deck, so these rows are
those runs; rom16x4 and the 64x16 checkerboard and adverse images with the decks of 842b716):

| macro | corner | VDD V | VCC V | period ns | words right | CS-low kept | margin at SAE mV | clock-to-DOUT rise ps | fall ps | CLK -> SAE ps | energy / read VDD pJ | VCC pJ | reading VDD uA | VCC uA | idle VDD uA | VCC uA | VG V | VCL V | ngspice s |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| rom16x4 | typ | 1.2 | 1.08 | 4 | 17 / 17 | 2 / 2 | +249..+374 | 1555..1651 | 1618..1705 | 1188..1281 | 2.54..2.90 | 0.62..1.48 | 558 | 314 | 61.15 | 0.11 | 0.68..1.10 | 0.26..0.37 | 389 |
| rom16x4 | typ | 1.2 | 1.2 | 4 | 17 / 17 | 2 / 2 | +249..+374 | 1555..1651 | 1618..1705 | 1188..1281 | 2.54..2.90 | 0.69..1.65 | 558 | 314 | 61.15 | 0.11 | 0.68..1.10 | 0.26..0.37 | 393 |
| rom16x4 | typ | 1.2 | 1.32 | 4 | 17 / 17 | 2 / 2 | +249..+374 | 1555..1651 | 1618..1705 | 1187..1281 | 2.54..2.90 | 0.76..1.81 | 558 | 314 | 61.15 | 0.11 | 0.68..1.10 | 0.26..0.37 | 409 |
| rom16x4 | slow | 1.08 | 1.08 | 6 | 17 / 17 | 2 / 2 | +209..+330 | 2534..2686 | 2639..2796 | 1933..2093 | 2.00..2.29 | 0.44..0.65 | 326 | 91 | 35.83 | 0.11 | 0.68..1.06 | 0.14..0.27 | 487 |
| rom16x4 | slow | 1.08 | 1.2 | 6 | 17 / 17 | 2 / 2 | +209..+330 | 2534..2686 | 2639..2796 | 1933..2093 | 2.00..2.29 | 0.49..0.72 | 326 | 91 | 35.83 | 0.11 | 0.68..1.06 | 0.14..0.27 | 476 |
| rom16x4 | slow | 1.08 | 1.32 | 6 | 17 / 17 | 2 / 2 | +209..+330 | 2534..2686 | 2639..2796 | 1933..2093 | 2.00..2.29 | 0.54..0.79 | 326 | 91 | 35.83 | 0.11 | 0.68..1.06 | 0.14..0.27 | 471 |
| rom64x16_checker | typ | 1.2 | 1.08 | 4 | 16 / 16 | 0 / 0 | +234..+400 | 1977..2010 | 1992..2011 | 1471..1575 | 4.74..5.80 | 2.23..3.32 | 1065 | 656 | - | - | 0.68..1.13 | 0.21..0.54 | 925 |
| rom64x16_checker | typ | 1.2 | 1.2 | 4 | 16 / 16 | 0 / 0 | +234..+400 | 1977..1984 | 1992..2011 | 1471..1575 | 4.74..5.78 | 2.48..3.69 | 1058 | 656 | - | - | 0.68..1.13 | 0.21..0.54 | 919 |
| rom64x16_checker | typ | 1.2 | 1.32 | 4 | 16 / 16 | 0 / 0 | +234..+400 | 1977..1984 | 1992..2011 | 1471..1575 | 4.74..5.78 | 2.73..4.05 | 1058 | 656 | - | - | 0.68..1.13 | 0.21..0.54 | 925 |
| rom64x16_checker | slow | 1.08 | 1.08 | 6 | 16 / 16 | 0 / 0 | +195..+366 | 3200..3220 | 3228..3276 | 2364..2564 | 3.77..4.63 | 1.55..2.52 | 624 | 323 | - | - | 0.66..1.08 | 0.10..0.45 | 1365 |
| rom64x16_checker | slow | 1.08 | 1.2 | 6 | 16 / 16 | 0 / 0 | +195..+366 | 3200..3219 | 3228..3276 | 2364..2564 | 3.77..4.63 | 1.72..2.80 | 624 | 323 | - | - | 0.66..1.08 | 0.10..0.45 | 1340 |
| rom64x16_checker | slow | 1.08 | 1.32 | 6 | 16 / 16 | 0 / 0 | +195..+366 | 3200..3254 | 3228..3276 | 2364..2564 | 3.77..4.63 | 1.89..3.08 | 628 | 323 | - | - | 0.66..1.08 | 0.10..0.45 | 1355 |
| rom64x16_adverse | typ | 1.2 | 1.08 | 4 | 16 / 16 | 0 / 0 | +215..+401 | 1894..2023 | 1905..2021 | 1469..1585 | 5.28..6.04 | 2.23..3.32 | 1152 | 656 | - | - | 0.68..1.13 | 0.21..0.54 | 921 |
| rom64x16_adverse | typ | 1.2 | 1.2 | 4 | 16 / 16 | 0 / 0 | +215..+401 | 1894..2013 | 1905..2021 | 1469..1585 | 5.28..5.75 | 2.48..3.69 | 1148 | 656 | - | - | 0.68..1.13 | 0.21..0.54 | 910 |
| rom64x16_adverse | typ | 1.2 | 1.32 | 4 | 16 / 16 | 0 / 0 | +215..+401 | 1894..2013 | 1905..2021 | 1469..1585 | 5.28..5.75 | 2.73..4.06 | 1148 | 656 | - | - | 0.68..1.13 | 0.21..0.54 | 905 |
| rom64x16_adverse | slow | 1.08 | 1.08 | 6 | 16 / 16 | 0 / 0 | +177..+368 | 3051..3277 | 3073..3295 | 2361..2580 | 4.20..4.61 | 1.55..2.52 | 679 | 323 | - | - | 0.66..1.08 | 0.10..0.45 | 1240 |
| rom64x16_adverse | slow | 1.08 | 1.2 | 6 | 16 / 16 | 0 / 0 | +177..+368 | 3051..3277 | 3073..3295 | 2361..2580 | 4.20..4.61 | 1.72..2.80 | 679 | 323 | - | - | 0.66..1.08 | 0.10..0.45 | 1242 |
| rom64x16_adverse | slow | 1.08 | 1.32 | 6 | 16 / 16 | 0 / 0 | +177..+368 | 3051..3277 | 3073..3295 | 2361..2580 | 4.20..4.87 | 1.89..3.08 | 682 | 323 | - | - | 0.66..1.08 | 0.10..0.45 | 1255 |
| rom64x16_address | typ | 1.2 | 1.08 | 4 | 16 / 16 | 0 / 0 | +226..+401 | 1896..2009 | 1896..2004 | 1465..1572 | 4.00..4.49 | 2.23..3.32 | 893 | 656 | - | - | 0.68..1.13 | 0.21..0.54 | 737 |
| rom64x16_address | typ | 1.2 | 1.2 | 4 | 16 / 16 | 0 / 0 | +226..+401 | 1896..2008 | 1896..2004 | 1465..1572 | 4.00..4.59 | 2.48..3.69 | 897 | 656 | - | - | 0.68..1.13 | 0.21..0.54 | 739 |
| rom64x16_address | typ | 1.2 | 1.32 | 4 | 16 / 16 | 0 / 0 | +226..+401 | 1896..2008 | 1896..2004 | 1465..1572 | 4.00..4.59 | 2.73..4.06 | 897 | 656 | - | - | 0.68..1.13 | 0.21..0.54 | 739 |
| rom64x16_address | slow | 1.08 | 1.08 | 6 | 16 / 16 | 0 / 0 | +187..+368 | 3052..3265 | 3059..3263 | 2355..2559 | 3.16..3.66 | 1.55..2.52 | 527 | 323 | - | - | 0.66..1.08 | 0.10..0.45 | 1091 |
| rom64x16_address | slow | 1.08 | 1.2 | 6 | 16 / 16 | 0 / 0 | +187..+368 | 3052..3265 | 3059..3263 | 2355..2559 | 3.16..3.66 | 1.72..2.80 | 527 | 323 | - | - | 0.66..1.08 | 0.10..0.45 | 1114 |
| rom64x16_address | slow | 1.08 | 1.32 | 6 | 16 / 16 | 0 / 0 | +187..+368 | 3052..3265 | 3059..3263 | 2355..2559 | 3.16..3.58 | 1.89..3.08 | 525 | 323 | - | - | 0.66..1.08 | 0.10..0.45 | 1076 |
