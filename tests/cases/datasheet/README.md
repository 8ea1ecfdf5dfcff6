# soutx

soutx is a test driver with a `eam_core` output stage.

Every block is a subcircuit.

## Block diagram

```
 IN -> INBUF -> EAM_CORE -> OUT
```

| block | file |
|---|---|
| inbuf | `ip/inbuf.spice` |

## Pins

| pin | direction | level |
|---|---|---|
| INP, INN | in | common mode VBIAS2 |
| VSS | supply | 0 V |

## Power-up and trim

The trim bench finds the codes.

Q2 keeps its collector-base junction within 0.3 V of forward bias over the whole T2 range from 0
to 15.

## Results

Figures.
