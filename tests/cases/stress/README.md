Netlists of small made-up cells for the stress probability tests (two inverters whose pull-ups have VPWR on
the source and on the drain in inverters.sp), and results files of the transient check: a complete one
(results_dfxtp_1.json), one cut short (results_truncated.json), one with a device that has no transient share
(results_no_share.json) and one with a share written as text (results_text_share.json).
