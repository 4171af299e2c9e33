# Case filter

A case.

```
  INP --o/o-- X --[ amplifier ]-- OUTP
```

## Ports

| Port | Direction | Description |
|---|---|---|
| VDD, VSS | supply | 1.2 V |
| CLK | input | 100 MHz clock |

## Trim

Not used.
