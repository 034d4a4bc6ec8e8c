# Model slice cells at their balance point

## What failed

After the sense amplifiers were halved and the write enables moved ahead of the wordline, the model bench at tt
gave a cold read of 168 fJ from the cold array pin against 1882 fJ in its own transistor read, and
model_read_energy failed at 91% (`signoff run signoff/quesp.toml` on 2fda4b9, the hot subarray extracted). Every
access in the slice, hot ones too, came out with a negative energy on the cold column supply.

## Cause

The slice deck set the storage nodes of the two accessed cells of each column and left the other cells to the
operating point. A 6T cell with both nodes free has a valid operating point at its balance point, with both halves
conducting. Some cold cells settled there, and with device bypass nothing in the quiet idle cycles tipped them.
The cold column drew a steady 6.1 uA until the hot write's edges disturbed those cells, 45 ns in. The idle cycle
that every access energy is taken against therefore carried 221 fJ of that current, and each access lost it.

## Fix

Every cell of the slice now starts from a stored bit (the accessed cells at the complement of their first write,
the others at 0), as the macro decks do. The same run at tt then gave 1932 fJ against 1882 fJ for the cold read and
1002 fJ against 962 fJ for the hot one, a 4.1% error (`signoff sim signoff/quesp.toml model --corner tt`, on
2fda4b9 with this change).
