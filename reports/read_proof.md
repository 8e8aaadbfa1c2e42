# The macro's long read-backs, kept by digest

Each read is one part: a wake-up edge on the read before it in the covering sequence, then the compared read (guidedot/bench/read_proof.py). The gate per group: every word right and the least margin of each side at least 6 sigma at the SAE instant. Margins in mV, signed to the stored bit; sigma from the sense amp's offset and REF's Monte Carlo (100 samples, seeds 1..100) and the spread of REF at SAE over the group's reads. CI checks this digest, every row, and makes again the parts that decide each group (tests 14 and 16).

Run: commit `713383f`, command `make read-proof`.

Inputs digest (sha1 of the bench code, decks, netlists or layout key, kit models and ngspice): `e34fed614df3093639e5e38b48a65f620bb3bb6b`

## Sigma terms

| corner | samples | sense amp sigma mV | REF sigma mV |
|---|---|---|---|
| typ | 100 | 23.59 | 5.53 |

## Groups

| group | reads | wrong words | least margin stored 0 mV | least margin stored 1 mV | REF spread over the reads mV | sigma mV | stored 0 in sigma | stored 1 in sigma |
|---|---|---|---|---|---|---|---|---|
| 64x16 CDL typ | 16 | 0 | +214.8 | +374.3 | 2.05 | 24.32 | 8.83 | 15.39 |
| 64x4 adverse extracted typ | 16 | 0 | +239.9 | +358.4 | 1.66 | 24.29 | 9.88 | 14.76 |
| 64x1 adverse extracted typ | 16 | 0 | +255.5 | +336.8 | 1.36 | 24.27 | 10.53 | 13.88 |

## Reads

| group | macro | corner | netlist | period ns | read before | address | expected | read | least margin stored 0 mV | least margin stored 1 mV | REF at SAE mV | CLK -> SAE ps | clock-to-DOUT ps (bit: time) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| 64x16 CDL typ | rom64x16_checker | typ | cdl | 3 | 57 | 0 | FFFF | FFFF | - | +383.4 | 926.5 | 923.8 | 0r:1256.4 1r:1256.4 2r:1256.4 3r:1256.4 4r:1256.4 5r:1256.4 6r:1256.4 7r:1256.4 8r:1256.4 9r:1256.4 10r:1256.4 11r:1256.4 12r:1256.4 13r:1256.4 14r:1256.4 15r:1256.4 |
| 64x16 CDL typ | rom64x16_checker | typ | cdl | 3 | 0 | 11 | 0000 | 0000 | +240.6 | - | 925.4 | 914.4 | 0f:1228.5 1f:1228.5 2f:1228.5 3f:1228.5 4f:1228.5 5f:1228.5 6f:1228.5 7f:1228.5 8f:1228.5 9f:1228.5 10f:1228.5 11f:1228.5 12f:1228.5 13f:1228.5 14f:1228.5 15f:1228.5 |
| 64x16 CDL typ | rom64x16_checker | typ | cdl | 3 | 11 | 18 | FFFF | FFFF | - | +383.3 | 926.5 | 926.0 | 0r:1258.6 1r:1258.6 2r:1258.6 3r:1258.6 4r:1258.6 5r:1258.6 6r:1258.6 7r:1258.6 8r:1258.6 9r:1258.6 10r:1258.6 11r:1258.6 12r:1258.6 13r:1258.6 14r:1258.6 15r:1258.6 |
| 64x16 CDL typ | rom64x16_checker | typ | cdl | 3 | 18 | 25 | 0000 | 0000 | +242.7 | - | 925.4 | 914.5 | 0f:1228.4 1f:1228.4 2f:1228.4 3f:1228.4 4f:1228.4 5f:1228.4 6f:1228.4 7f:1228.4 8f:1228.4 9f:1228.4 10f:1228.4 11f:1228.4 12f:1228.4 13f:1228.4 14f:1228.4 15f:1228.4 |
| 64x16 CDL typ | rom64x16_checker | typ | cdl | 3 | 25 | 32 | FFFF | FFFF | - | +384.1 | 927.5 | 937.5 | 0r:1270.3 1r:1270.3 2r:1270.3 3r:1270.3 4r:1270.3 5r:1270.3 6r:1270.3 7r:1270.3 8r:1270.3 9r:1270.3 10r:1270.3 11r:1270.3 12r:1270.3 13r:1270.3 14r:1270.3 15r:1270.3 |
| 64x16 CDL typ | rom64x16_checker | typ | cdl | 3 | 32 | 43 | 0000 | 0000 | +240.6 | - | 925.4 | 914.4 | 0f:1228.5 1f:1228.5 2f:1228.5 3f:1228.5 4f:1228.5 5f:1228.5 6f:1228.5 7f:1228.5 8f:1228.5 9f:1228.5 10f:1228.5 11f:1228.5 12f:1228.5 13f:1228.5 14f:1228.5 15f:1228.5 |
| 64x16 CDL typ | rom64x16_checker | typ | cdl | 3 | 43 | 50 | FFFF | FFFF | - | +383.3 | 926.5 | 926.0 | 0r:1258.6 1r:1258.6 2r:1258.6 3r:1258.6 4r:1258.6 5r:1258.6 6r:1258.6 7r:1258.6 8r:1258.6 9r:1258.6 10r:1258.6 11r:1258.6 12r:1258.6 13r:1258.6 14r:1258.6 15r:1258.6 |
| 64x16 CDL typ | rom64x16_checker | typ | cdl | 3 | 50 | 57 | 0000 | 0000 | +242.7 | - | 925.4 | 914.5 | 0f:1228.4 1f:1228.4 2f:1228.4 3f:1228.4 4f:1228.4 5f:1228.4 6f:1228.4 7f:1228.4 8f:1228.4 9f:1228.4 10f:1228.4 11f:1228.4 12f:1228.4 13f:1228.4 14f:1228.4 15f:1228.4 |
| 64x16 CDL typ | rom64x16_address | typ | cdl | 3 | 62 | 5 | 0005 | 0005 | +214.9 | +374.3 | 926.3 | 918.2 | 0r:1278.8 1f:1237.2 3f:1232.1 4f:1232.1 5f:1232.1 |
| 64x16 CDL typ | rom64x16_address | typ | cdl | 3 | 5 | 12 | 000C | 000C | +251.5 | +379.4 | 926.0 | 908.5 | 0f:1223.7 3r:1270.2 |
| 64x16 CDL typ | rom64x16_address | typ | cdl | 3 | 12 | 23 | 0017 | 0017 | +223.2 | +375.6 | 926.2 | 921.3 | 0r:1277.4 1r:1277.4 3f:1235.4 4r:1277.4 |
| 64x16 CDL typ | rom64x16_address | typ | cdl | 3 | 23 | 30 | 001E | 001E | +266.5 | +375.2 | 920.7 | 978.3 | 0f:1300.3 5f:1296.0 6f:1295.4 7f:1295.4 8f:1295.4 9f:1295.4 10f:1295.4 11f:1295.4 12f:1295.4 13f:1295.4 14f:1295.4 15f:1295.4 |
| 64x16 CDL typ | rom64x16_address | typ | cdl | 3 | 30 | 37 | 0025 | 0025 | +214.8 | +374.7 | 926.6 | 932.9 | 0r:1291.4 1f:1251.9 3f:1246.8 4f:1246.8 5r:1291.4 |
| 64x16 CDL typ | rom64x16_address | typ | cdl | 3 | 37 | 44 | 002C | 002C | +251.7 | +379.5 | 925.6 | 909.5 | 0f:1224.7 3r:1268.9 |
| 64x16 CDL typ | rom64x16_address | typ | cdl | 3 | 44 | 55 | 0037 | 0037 | +222.6 | +376.4 | 927.0 | 922.3 | 0r:1276.3 1r:1276.3 3f:1236.3 4r:1276.3 |
| 64x16 CDL typ | rom64x16_address | typ | cdl | 3 | 55 | 62 | 003E | 003E | +266.9 | +375.0 | 920.2 | 979.4 | 0f:1301.4 6f:1296.5 7f:1296.5 8f:1296.5 9f:1296.5 10f:1296.5 11f:1296.5 12f:1296.5 13f:1296.5 14f:1296.5 15f:1296.5 |
| 64x4 adverse extracted typ | rom64x4_adverse | typ | pex | 4 | 62 | 0 | F | F | - | +358.4 | 920.8 | 1242.2 | 2r:1600.7 3r:1601.6 |
| 64x4 adverse extracted typ | rom64x4_adverse | typ | pex | 4 | 0 | 5 | 7 | 7 | +252.7 | +364.2 | 921.1 | 1202.1 | 3f:1631.7 |
| 64x4 adverse extracted typ | rom64x4_adverse | typ | pex | 4 | 5 | 11 | D | D | +251.2 | +360.0 | 918.0 | 1304.2 | 1f:1732.0 |
| 64x4 adverse extracted typ | rom64x4_adverse | typ | pex | 4 | 11 | 12 | 7 | 7 | +271.9 | +362.0 | 921.3 | 1193.8 | 3f:1620.2 |
| 64x4 adverse extracted typ | rom64x4_adverse | typ | pex | 4 | 12 | 18 | 3 | 3 | +243.8 | +360.2 | 918.5 | 1288.2 | 2f:1717.9 3f:1718.8 |
| 64x4 adverse extracted typ | rom64x4_adverse | typ | pex | 4 | 18 | 23 | F | F | - | +363.5 | 921.0 | 1194.6 | - |
| 64x4 adverse extracted typ | rom64x4_adverse | typ | pex | 4 | 23 | 25 | B | B | +266.6 | +358.9 | 918.0 | 1304.9 | 2f:1730.8 |
| 64x4 adverse extracted typ | rom64x4_adverse | typ | pex | 4 | 25 | 30 | F | F | - | +363.4 | 921.2 | 1202.3 | - |
| 64x4 adverse extracted typ | rom64x4_adverse | typ | pex | 4 | 30 | 32 | 7 | 7 | +291.4 | +362.3 | 918.6 | 1283.6 | 3f:1707.3 |
| 64x4 adverse extracted typ | rom64x4_adverse | typ | pex | 4 | 32 | 37 | 7 | 7 | +252.8 | +362.9 | 921.0 | 1201.9 | 3f:1631.5 |
| 64x4 adverse extracted typ | rom64x4_adverse | typ | pex | 4 | 37 | 43 | F | F | - | +359.2 | 918.2 | 1301.5 | - |
| 64x4 adverse extracted typ | rom64x4_adverse | typ | pex | 4 | 43 | 44 | F | F | - | +362.4 | 921.4 | 1193.0 | - |
| 64x4 adverse extracted typ | rom64x4_adverse | typ | pex | 4 | 44 | 50 | 5 | 5 | +242.8 | +362.2 | 918.3 | 1289.7 | 1f:1716.9 3f:1721.2 |
| 64x4 adverse extracted typ | rom64x4_adverse | typ | pex | 4 | 50 | 55 | F | F | - | +364.1 | 921.0 | 1195.0 | - |
| 64x4 adverse extracted typ | rom64x4_adverse | typ | pex | 4 | 55 | 57 | D | D | +270.0 | +359.1 | 918.1 | 1311.6 | 1f:1736.3 |
| 64x4 adverse extracted typ | rom64x4_adverse | typ | pex | 4 | 57 | 62 | 3 | 3 | +239.9 | +360.2 | 923.1 | 1177.3 | 1r:1536.6 2f:1604.0 3f:1602.3 |
| 64x1 adverse extracted typ | rom64x1_adverse | typ | pex | 4 | 62 | 0 | 0 | 0 | +306.8 | - | 906.2 | 1192.8 | - |
| 64x1 adverse extracted typ | rom64x1_adverse | typ | pex | 4 | 0 | 5 | 1 | 1 | - | +340.1 | 907.1 | 1145.5 | - |
| 64x1 adverse extracted typ | rom64x1_adverse | typ | pex | 4 | 5 | 11 | 1 | 1 | - | +346.6 | 904.7 | 1246.7 | - |
| 64x1 adverse extracted typ | rom64x1_adverse | typ | pex | 4 | 11 | 12 | 0 | 0 | +287.5 | - | 907.3 | 1144.5 | 0f:1574.9 |
| 64x1 adverse extracted typ | rom64x1_adverse | typ | pex | 4 | 12 | 18 | 1 | 1 | - | +345.7 | 905.0 | 1230.2 | - |
| 64x1 adverse extracted typ | rom64x1_adverse | typ | pex | 4 | 18 | 23 | 1 | 1 | - | +344.3 | 907.4 | 1142.9 | - |
| 64x1 adverse extracted typ | rom64x1_adverse | typ | pex | 4 | 23 | 25 | 1 | 1 | - | +338.7 | 904.5 | 1255.6 | - |
| 64x1 adverse extracted typ | rom64x1_adverse | typ | pex | 4 | 25 | 30 | 1 | 1 | - | +346.0 | 908.3 | 1125.9 | - |
| 64x1 adverse extracted typ | rom64x1_adverse | typ | pex | 4 | 30 | 32 | 1 | 1 | - | +336.8 | 906.3 | 1186.5 | - |
| 64x1 adverse extracted typ | rom64x1_adverse | typ | pex | 4 | 32 | 37 | 1 | 1 | - | +344.0 | 907.3 | 1143.7 | - |
| 64x1 adverse extracted typ | rom64x1_adverse | typ | pex | 4 | 37 | 43 | 1 | 1 | - | +341.1 | 904.6 | 1250.4 | - |
| 64x1 adverse extracted typ | rom64x1_adverse | typ | pex | 4 | 43 | 44 | 0 | 0 | +292.0 | - | 908.3 | 1125.2 | 0f:1549.4 |
| 64x1 adverse extracted typ | rom64x1_adverse | typ | pex | 4 | 44 | 50 | 1 | 1 | - | +340.6 | 906.5 | 1182.6 | 0r:1526.6 |
| 64x1 adverse extracted typ | rom64x1_adverse | typ | pex | 4 | 50 | 55 | 1 | 1 | - | +341.5 | 908.1 | 1125.3 | - |
| 64x1 adverse extracted typ | rom64x1_adverse | typ | pex | 4 | 55 | 57 | 1 | 1 | - | +339.1 | 906.7 | 1173.0 | - |
| 64x1 adverse extracted typ | rom64x1_adverse | typ | pex | 4 | 57 | 62 | 0 | 0 | +255.5 | - | 908.3 | 1126.2 | 0f:1557.6 |
