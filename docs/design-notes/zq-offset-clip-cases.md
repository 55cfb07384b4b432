# Logic bench: the offset cases aimed at a code range's end missed it after the legs were resized

- What was seen: the whole sign-off of commit ee843b2 (clean clone, 2026-12-20) failed the row
  logic_bench_failures at slow (2) and fast (1): the check zq_offset_order_kept_at_end of the cases
  model_slow:offset_+5sigma, model_slow:offset_-5sigma and model_fast:offset_-5sigma. The RTL did what the model's
  chopped search says on each (zq_offset_equals_model passed): at slow the orders were pd (8, 13), pu (9, 14), at
  fast pd (3, 1), pu (3, 1), so no order reached the end (15 at slow, 0 at fast) that the check waits for.
- Cause: the bench aimed those checks by a fixed 5 sigma of the comparator's own offset (ospod.rtl.OFFSET_CLIP), a
  figure chosen on the earlier legs, whose codes sat at 12-13 at slow and 1 at fast. The resized legs (design note
  "driver: the legs' code range over supply, temperature and process") put the codes at 10-11 and 2, so 5 sigma
  (5.1 to 5.3 mV) no longer carries an order to the end; `make model-cases` regenerated the models with them, and
  the bench had not been run on them before this sign-off run.
- Fix: the check keeps its aim and the case is aimed by the model: the least whole number of sigmas from 5 up to 15
  at which the model's own chopped search (ospod.rtl.expected_zq) keeps an order at the end with success
  (ospod.rtl.clip_sigmas): +6 and -6 sigma at slow, -7 at fast on the committed models. Those cases carry the end
  checks (the order kept at the end, and a short calibration from there); the +5 and -5 sigma cases stay, with
  their other checks. A model on which no offset in that span reaches the end fails the bench (the case cannot
  be aimed), rather than dropping the check.
