# pSD spacing between the cross-quad and its dummies

Seen in the first drawn comparator (`signoff run signoff/comparator.toml --only drc,lvs`, 2026-12-25): four pSD.b errors (pSD space 0.31 µm) between each end dummy of the input pair and the unit next to it.

Cause: the dummies sit on their own active strip, 0.6 µm from the units, so that their shorted terminals never share diffusion with a drain on na or nb. Each pmos PCell draws its own pSD 0.18 µm beyond its active, which leaves 0.24 µm of pSD gap.

Fix: layout/comparator.py draws one pSD box over each row of the quad, from the left dummy to the right one. The dummies keep their separate active, so they stay shorted on tail, and the next run was clean in DRC.
