# PTAT spread before trim

With ptat high, I_S is two half copies of I_P (MN5 and MN6, one w = 4, l = 4
unit each) mirrored from MN1's two units. Our own row ptat_match holds its
spread to 3.5 % (sigma over mean, 40 mismatch samples at tt), so that a three
sigma part at ss with res low stays under the 142.5 nA where the search's
code-0 check sets fail. The row misses and stands in `signoff/pending`.

The spread has three parts of about equal size: I_P's own spread (the 1:8
pair and the PMOS mirror), MN1's offset, which moves I_P and both copies the
same way, and the two copies' own offsets. Only growing MN1 removes the
second part. Each attempt below ran `signoff sim signoff/snorra.toml mismatch
--corner tt --at ptat=1` on 2026-12-26 (40 samples, schematic unless
stated).

| attempt | change | ptat_match | side effects |
|---|---|---|---|
| 1 | as built | 3.50 % (09:43 UTC), 3.84 % with every block extracted (10:25 UTC) | none |
| 2 | MN5 and MN6 at four times the area (two chains of two w = 4, l = 4 in series) | 3.25 % (10:10 UTC) | mean I_S 8 % higher, because the copies no longer share MN1's length, which moves ss with res low towards the code-0 check |
| 3 | attempt 2, and MN1 as four chains of two in series | 2.43 % (10:10 UTC) | I_S 4 % lower (flat mode trims at code 17 at tt), startup_time at ss_cold 107.5 to 121.8 us |
| 4 | MN1, MN5 and MN6 as single w = 4, l = 8 devices (four, two and two) | 2.55 % (11:03 UTC) | I_S 9 % lower (code 20 at tt), startup_time at ss_cold 146.7 us |

Attempts 3 and 4 meet the row on the schematic, and neither is built.

- Both add twelve unit columns (60 um) to the reference's unit array. The
  transistor band has about 50 um spare, so the start-up block would have to
  move in the macro as well.
- Both cost the specification's flat mode. The extra gate on vbn and the
  lower I_P slow start-up at ss_cold by 14 to 39 us on the schematic, against
  131 us extracted and a 200 us limit, and wake_time with ptat high is
  already 168 us there. They move typical off code 15, which the trim range
  was centred on, and R_P and R_C would need re-centring and a new drift
  balance.

The purpose of the row holds in the runs so far. The PTAT crossings run
(crossings note) puts I_S at ss with res low at 127.0 nA, 12.1 % under the
code-0 check, and three times the extracted 3.84 % is 11.5 %. The limit
stays at 3.5 %.
