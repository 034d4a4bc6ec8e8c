# QUESP datasheet

QUESP is a 16 x 16 synchronous SRAM with a four-word hot region on VDDH (1.4 V) and a twelve-word cold region on
VDDC (1.8 V). It reads or writes one whole word each cycle, since there is one column per bit and no column
multiplexer.

## Cycle

A command is registered on the rising edge of CLK and carried out in the low phase that follows.

1. CLK rises. The sequencer registers CE, WE, A and D (D only on writes, behind a clock gate). The previous access's
   region turns its precharge back on and drops its sense enable. For a hot write the sequencer raises RAIL_W, and
   the rail switch moves the hot wordline rail VWL from VDDH to VDDW, break before make, half a cycle ahead of the
   wordline.
2. CLK falls. The accessed region's precharge turns off, and then WLEN rises and the decoder raises one wordline.
   On a read the region's sense timer fires the sense amplifiers, and WLEN falls once column 0's amplifier has
   resolved. On a write the write drivers pull one bitline of each column low until the write timer ends WLEN.
3. On a read the output multiplexer latches the amplifier's result, shifts hot levels to 1.8 V and drives Q, which
   holds until the next read.

With CE low nothing moves but the sequencer's clock. The idle region keeps its precharge on.

| Timing | Value |
|---|---|
| Clock | 50 MHz, 50% duty cycle |
| Access time | from CLK falling through 50% to the last Q bit through 50%, worst of both data values, Q loaded with 10 fF |
| Inputs | set up ahead of the rising edge, held after it (the benches change them 4 ns before the edge) |

## Supplies

| Pin | Nominal | Range |
|---|---|---|
| VDD, VDDC, VDDW | 1.8 V | 1.62 to 1.98 V |
| VDDH | 1.4 V | 1.33 to 1.47 V |

VDD and VDDW must never be more than 0.3 V below VDDH, at power-up, in operation and at power-down. The hot
wordline drivers and the rail switches sit in n-wells on VDDW, so a VDDH that leads forward-biases their p+ sources.
RST_N must stay low until every supply is up. A reset during an access leaves that word undefined.

## Results

RESULTS_BY_CORNER

![Hot write, hot read and cold read at tt](read_tt.png)

The plot shows cycles 9, 10 and 8 of the `read_access` run at tt in the same CI run, from the schematic. On the hot
write the wordline rises to VDDW (1.8 V), and on the hot read it stays at VDDH (1.4 V). On hot reads the bitline that stays
high drops by about 0.5 V at the moment SAE fires, and it is restored at the next precharge.
