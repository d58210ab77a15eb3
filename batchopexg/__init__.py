"""batchopexg measurement code."""
