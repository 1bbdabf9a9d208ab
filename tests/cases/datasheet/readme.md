# Case

## Block diagram

```
  EN --> oscillator --> CLKOUT
```

## Interface
